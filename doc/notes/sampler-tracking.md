# Sampler tracking error at ss_cold

At ss, 1.62 V and -40 C the sampler's transmission gate (lvt NMOS 2.1/0.15 and lvt PMOS 13.3/0.35 a side, bodies on their rails) ran from 0.34 kOhm at 0 V to 3.4 kOhm at 0.8 V. Both devices are near threshold at 0.8 V, because each threshold rises with the body effect as the input moves away from its rail. The tracking lag into the 46 pF array then moved with the signal by about 68 ns, mostly as third harmonic, and a near-full-scale sine lost SNDR in proportion to its frequency. The model copied the pin exactly while sampling, so its sndr row never saw it.

| Run, ss_cold, -0.5 dBFS | SNDR |
|---|---|
| sampler_sine (sampler, arrays, drivers, preamp as load), 15 cycles in 32 frames, 58.6 kHz | 43.8 dB |
| converter_sine (whole macro, extracted core, trim code 12), 58.6 kHz | 43.5 dB |

Both are `signoff sim` runs at ss_cold of the sampler of commit 1ded2bd, with the benches of commit 100d676.

## Attempts

Each was run on the sampler_sine deck at ss_cold (`signoff sim` with the candidate sampler in place of the schematic and every other block as in commit 1ded2bd), unless it is marked as a first-order estimate, and Cp was read from an AC run of the open sampler at ff_hot, where Cp is nearest one unit (6.1 fF for the built sampler, 5.7 fF of room).

| Sampler a side | SNDR at 58.6 kHz | Sampler Cp at ff_hot |
|---|---|---|
| four times as wide, bodies on the rails | 57.7 dB (first-order estimate) | about 24 fF by the sizing tables, past one unit |
| as built, PMOS n-well on vref instead of vdda | 46.2 dB (first-order estimate) | 6.1 fF |
| bodies on the input while tracking, NMOS 4.2, PMOS 26.6 | 62.2 dB | 8.4 fF |
| the same, NMOS 6.3, PMOS 26.6 (taken) | 65.4 dB | 8.8 fF |
| the same, NMOS 6.3, PMOS 30 | 66.3 dB | 9.6 fF |
| the same, NMOS 8.4, PMOS 26.6 | 64.3 dB | 9.8 fF |

The first-order estimates come from a scratch script that integrated each side as an RC with the DC on-resistance sweep of the gate and 46 pF. It gave 43.0 to 43.5 dB for the built sampler at 58.6 kHz, within 1 dB of the transistors. The model's sampler now uses the same first-order description, with the on-resistance swept at the bench's corner.

## Fix

Each switch's body follows the input while it tracks and goes to its rail while it holds. The NMOS sits in an isolated p-well in deep n-well, and each well has a track tie to the input inside it and a hold tie to its rail outside it, gated so that the track tie opens before the hold tie closes at hold entry. The switches are 6.3/0.15 (two fingers) and 26.6/0.35 (four fingers), with their drains between the fingers so the top plate sees half the junction. The gate driver is twice as strong. The unit stays at 6.1 um and the termination shrinks from 2.37 to 2.2 um, so Cp stays below one unit (0.94 of it at ff_hot by the sizing estimate).

The kit's parasitic diodes of the p-well and n-well stalled the transient (time step too small within the first 14 ns), so the well junctions are fixed capacitances read from the same diodes in an AC run at ss_cold (11 fF for 20 um2 of p-well, 18 fF for 60 um2 of n-well), labelled as estimates.

## Cost

The runs below are `signoff sim` runs of the dac_step and converter_dc benches at each corner on the commit that added this note. The wider PMOS injects about twice the channel charge when it opens. In the dac_step bench the sampled error at +0.9 of full scale went from 0.16, 0.09 and 0.28 LSB to 0.32, 0.15 and 0.61 LSB at tt, ss_cold and ff_hot, a gain expansion that the model does not carry. converter_dc then reads -0.9 and -0.6 of full scale one code low at ff_hot, so code_error and model_agreement sit at 1 LSB there (0 LSB at tt and ss_cold). Before the change the same 1 LSB stood at ss_cold instead.

## The model's sampler

The model tracks each top plate as a first-order RC onto its pin, through the bench's 1 kOhm source and the sampler's DC on-resistance, which converter_dc and model_sine sweep at their own corner. Run on the on-resistance swept from the sampler of commit 1ded2bd with model_sine's seeds, it gives 54.9 dB at 12.24 kHz and 43.2 dB at 58.4 kHz, beside the transistors' 43.8 dB for the sampler alone at 58.6 kHz. With a DC input it gives the same codes as the model before it.
