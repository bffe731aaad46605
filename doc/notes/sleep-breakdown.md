# Sleep current by block

Asleep, the analog part of the macro draws its current from two places: the detector's clocked StrongARMs and phase logic, which switch once per clock period, and the leakage of the devices that stay off. At ff_hot the second is dominated by pfet_01v8 at L = 0.15, whose threshold falls to about 0.35 V there. With the full 1.98 V across it, a 1/0.15 device leaks 107 nA, against 15 pA at L = 0.25 and 6 pA at L = 0.5, while its saturation current at ss_cold is only 1.8 times that at L = 0.25 (83 against 46 uA/um, build/tables). Every PMOS that sits off asleep is therefore drawn at L = 0.25 where its block can be changed.

## Method

The figures below come from copies of the sleep bench's run deck (run.sp and cells.spice in build/signoff/NAME/spec/sleep/ff_hot after `timeout 1200 signoff sim signoff/nemwakesar.toml sleep --corner ff_hot -j 1 --out build/signoff/NAME`). In each copy, every block instance inside nemwakesar, and preamp, trim and latch inside comparator, is fed through its own 0 V source, and the detector's devices are fed through one 0 V source per group. Each copy was then run with `timeout 900 ngspice -b run.sp` at ff_hot (ff, 1.98 V, 105 C). As in the bench, preamp, trim and latch are the extracted core and the other blocks are schematics.

- Clock running: the bench's 2 MHz clock with 1 ns edges, mean over the last 40 periods, as benches/current_post.py takes it.
- Clock stopped: the pulse is replaced by a PWL clock that stops after 12 us, low or high, and the mean is taken from 15 to 30 us.

The macro stays asleep in every run (awake low, sample high). The bench's own sums agree with the split to 0.1 nA.

## Before the changes

Commit c4b491c. The bench counted vdda alone, and the ideal clock source drove the 60 fF clock route directly.

| Block | Running | Stopped low | Stopped high |
|---|---|---|---|
| detector | 2.107 uA | 0.158 uA | 0.160 uA |
| sampler | 0.194 uA | 0.194 uA | 0.194 uA |
| latch | 0.178 uA | 0.257 uA | 0.095 uA |
| trim | 0.075 uA | 0.075 uA | 0.075 uA |
| bias | 0.010 uA | 0.010 uA | 0.010 uA |
| preamp, 34 DAC drivers, spare bias load | 0.001 uA | 0.001 uA | 0.001 uA |
| vdda total | 2.566 uA | 0.695 uA | 0.535 uA |

The power of the ideal clock source, averaged over the same 40 periods, is 0.001 uA. An ideal ramp takes back on the falling edge the energy that it put into the route on the rising edge, so the route's 60 fF x 1.98 V x 2 MHz (0.24 uA) was not counted anywhere.

The 34 DAC drivers draw almost nothing from vdda. Their NMOS that are off have vref across them, so their leakage (1.6 nA in all) comes from the reference and shows in iref_ua.

## With the clock buffer

Commit 7c4bd05. The buffer (spice/clock_buffer.spice) draws 0.4215 uA from vddd with the clock running and 0.1 nA stopped. By the sizing script's estimate, about 0.24 uA of that charges the route and 0.08 uA the clock gates and the buffer's own nodes. The rest is taken to be crowbar current, mostly in the first stage under the pin's 1 ns edges. The sleep bench gave 2.9702 uA (vdda 2.5487, vddd 0.4215).

The detector's 2.09 uA with the clock running splits as follows.

| Detector group | Running |
|---|---|
| clock inverters and the en NAND (XCK, XEN, XA1 to XA6) | 0.232 uA |
| firing-delay inverters at L = 4 (XS1, XS2) | 0.127 uA |
| switch phase NORs and their buffers (XIN, XBI, XTH, XBT) | 0.304 uA |
| tail NORs (XFI, XDN, XFL) | 0.167 uA |
| latch reset NOR (XRS) | 0.065 uA |
| high StrongARM: drain resets, output resets, cross-coupled PMOS, output inverters | 0.198, 0.183, 0.055 and 0.175 uA |
| low StrongARM, all four groups | 0.574 uA |
| SR latches, band switches | 0.010 uA |

Nearly all of it is switched charge. With the clock stopped the whole detector draws 0.16 uA. The drain resets of each StrongARM deliver about 0.1 pC a cycle per side. By hand estimate most of that refills the channel of the 8 x 2 um input pair, whose gates sit near vref, so it stays while the pair keeps its area and overdrive. The output inverters' share was leakage and crowbar current. Their PMOS at L = 0.15 leaks with a latch node high, and the slow fall of a node under the weak tail passes through the low threshold that L = 0.15 has at ff_hot.

## Changes and their effect

| Change | Commit | sleep.idd_ua at ff_hot |
|---|---|---|
| clock buffer on vddd, both supplies counted | 7c4bd05 | 2.9702 uA |
| sampler driver XDP1 at 3.63/0.25 instead of 2/0.15 | 4270a58 | 2.7761 uA |
| detector output inverters' PMOS at 0.42/0.25 | d2404f3 | 2.5920 uA |

After all three, the split is as follows (vdda 2.1706 uA and vddd 0.4215 uA with the clock running).

| Block | Running | Stopped low | Stopped high |
|---|---|---|---|
| detector | 1.905 uA | 0.143 uA | 0.129 uA |
| clock buffer (vddd) | 0.422 uA | 0.000 uA | 0.000 uA |
| latch | 0.179 uA | 0.257 uA | 0.095 uA |
| trim | 0.075 uA | 0.075 uA | 0.075 uA |
| bias | 0.010 uA | 0.010 uA | 0.010 uA |
| sampler | 0.000 uA | 0.000 uA | 0.000 uA |

Each StrongARM's output inverters now draw 0.065 uA, against 0.175 uA before. The other detector groups did not move.

## After the sleep goal's changes

Three pieces of work took the analog sleep current from 2.592 to 1.523 uA at ff_hot. Each has its own note (design notes: detector energy per decision; latch, trim and clock route asleep).

- The detector cuts each StrongARM's tail once that side has decided, fires a weak tail whose gate sits on vdda through a minimum switch, and takes the clock through one NOR with a shorter firing delay. It draws 1.108 uA instead of 1.905 uA.
- The latch's and the trim's PMOS that sit off asleep moved to L = 0.25. The latch went from 0.181 to 0.0005 uA and the trim from 0.076 to 0.0003 uA.
- The latch's clk spine has empty places beside it, which takes 4.4 fF off the clock route. The clock buffer then draws 0.403 uA instead of 0.421 uA. Its first stage's crowbar current is only about 0.005 uA, so the buffer's devices were left as they were.

The split is now made by `make sleep-breakdown`, which runs the sleep bench at ff_hot and then benches/sleep_breakdown.py on its run deck, by the method above, and writes doc/sleep_breakdown.md with its command and commit. On commit ed9f82c it gives the following.

| Block | Running | Stopped low | Stopped high |
|---|---|---|---|
| detector | 1.108 uA | 0.037 uA | 0.049 uA |
| clock buffer (vddd) | 0.403 uA | 0.000 uA | 0.000 uA |
| bias | 0.010 uA | 0.010 uA | 0.010 uA |
| preamp | 0.001 uA | 0.001 uA | 0.001 uA |
| latch, trim, sampler, DAC drivers | 0.000 uA each | 0.000 uA each | 0.000 uA each |
| vdda and vddd | 1.524 uA | 0.049 uA | 0.061 uA |

## What is left

- The clock route (about 0.25 uA of the buffer's 0.40 uA) is an estimate of 500 um of wire. It will be known once the converter is drawn.
- The detector's 1.1 uA is still switched charge, mostly the phase chain and the switch drivers (0.47 uA together) and the pair's drain resets (0.18 uA). Its input pair, band capacitors and switches set the trip point and its spread, and were not changed.
