# Detector mismatch spread

The detector's trip spread at tt is now 2.32 mV sigma over the 20 fixed-seed samples, down from 54 mV. Three sigma (7.0 mV) sits under half the smallest band (10 mV). Each comparator on its own spreads by 1.80 mV. The bench reports the signed worse of the two, which comes out about 1.3 times larger.

The fix drives both top plates of each comparator, moves the spread onto a 16 um2 input pair, and removes three effects that grew with the larger devices: kickback through unequal switch resistance, the release of the latch resets, and crosstalk between the two comparators through the threshold pins. The detector stays dynamic. Its share of the sleep current more than doubles (see below).

## Cause

We measured the trip shift of the high-side comparator for a 20 mV source in series with one device's gate (band 20 mV, thresholds' mean at vcm, tt). Each shift was scaled by that device's threshold sigma from the kit's mismatch model, for example 3.356 mV um over the square root of the area for nfet_01v8, with its length and width factors. These runs used a scratch deck of the detector alone, driven as in the detector bench, with the trip bisected to 0.02 mV. A true threshold shift (a copy of the kit's nfet_01v8 with an added delvto) gave the same sensitivities within 4 % for the pair and the cross-coupled NMOS.

Shares in the old sizing, one comparator, referred to the pins:

| Device | Size (um) | Threshold sigma | Sensitivity | Share |
|---|---|---|---|---|
| cross-coupled NMOS, each | 0.5 / 0.15 | 44 mV | 0.62 | 27.5 mV |
| input pair, each | 1 / 1 | 4.5 mV | 2.20 | 9.9 mV |
| cross-coupled PMOS, each | 0.5 / 0.15 | 21 mV | 0.063 | 1.4 mV |
| pair drain resets, each | 0.42 / 0.15 | 23 mV | 0.037 | 0.9 mV |
| top-plate resets, each | 0.42 / 0.35 lvt | 28 mV | 0.027 | 0.8 mV |
| decision switches, NMOS | 0.42 / 0.15 lvt | 22 mV | 0.022 to 0.030 | 0.5 to 0.7 mV |

Together this is 42 mV for one comparator, and 53 mV for the worse of two, which matches the 54 mV seen. The minimum-size cross-coupled NMOS dominated. The kit scales the nfet_01v8 threshold spread up by 3.6 at 0.5 / 0.15 um. The pair term came from the gain, because the band capacitors passed only 0.43 of the pin voltage to one top plate while the other top stayed at vref.

## Fix

- B1 and B2 now switch from inp and th_lo to th_hi and inn (on the low side, from inn and th_lo to th_hi and inp). Both tops move, in opposite directions, so the pair sees twice the input beyond the band. This halves every share at no cost in area or current.
- Input pair 8 / 2 um and band capacitors 6 x 6 um (about 75 fF). The pair's share is now 1.0 mV a device.
- Cross-coupled NMOS 2 / 1 um and PMOS 1 / 1 um. The tail is 0.5 / 4 um. The weak tail lets the pair integrate longer before the latch takes over, and it slows the kickback. The NMOS share falls to 0.25 mV a device.
- Decision-phase switches NMOS 2 / 0.15 and PMOS 1 / 0.35 (lvt). Once the pair was large, its kickback returned through the eight switches, and their threshold spread made A and B see different drops (1.0 to 1.9 mV a switch with 0.42 um devices). At the trip the two tops' switches sit at levels that differ by the thresholds' mean offset, so the same kickback also gave a systematic error of -4.5 mV at ss_cold for the 300 mV band with a 30 mV offset (1 um NMOS, 0.42 um PMOS). With the wider switches this is -0.82 mV.
- The latch resets now release with the input switches (a new NOR of a and b6, phi_reset), two slow stages before the tails fire. The resets of the pair's drains are 0.42 / 1 um. At 0.15 um they gave 1.2 to 1.6 mV a device when released with the tail, and still 0.6 mV when released early. The longer ones give 0.03 mV.
- The low side's tail fires once the high side has decided (phi_low, the NOR of a and the NOR of hsa and hsb). With both firing together, the comparator far from its trip kicked th_hi and th_lo unequally through the pins' 1 kOhm while the other was still integrating. This moved the trip by 2.4 mV at the 300 mV band. With the stagger the error is under 0.3 mV, at a cost of 0.02 uA.

The full sensitivity list of the new sizing gives 1.50 mV for one comparator (pair 1.45 mV, cross-coupled NMOS 0.35 mV, the rest under 0.2 mV). The bench's samples show 1.80 mV, within about two standard errors of the 40 values. The sizing script prints the pair's share from the kit's mismatch figures (1.51 mV at tt). It does not model the latch, the switches or the kickback.

## Results

All runs are on the schematic of the working tree, each with its own output folder.

| Row | Corner | Before | After | Command |
|---|---|---|---|---|
| detector_spread | tt, 20 samples | 54 mV | 2.32 mV | `signoff sim signoff/nemwakesar.toml detector --corner tt --samples 20 -j 2 --out /tmp/det/tt_mc1` |
| detector_window | tt | 0 | 0 (worst trip error 0.117 mV) | same run |
| detector_window | ss_cold | 0 | 0 (worst trip error -0.82 mV) | `signoff sim signoff/nemwakesar.toml detector --corner ss_cold --samples 0 --out /tmp/det/det_ss_cold` |
| detector_window | ff_hot | 0 | 0 (worst trip error -0.195 mV) | `signoff sim signoff/nemwakesar.toml detector --corner ff_hot --samples 0 --out /tmp/det/det_ff_hot` |
| sleep_current | ff_hot | 1.32 uA | 2.57 uA | `signoff sim signoff/nemwakesar.toml sleep --corner ff_hot --out /tmp/det/sleep_ff` |
| event_to_code | tt, ss_cold, ff_hot | 8.75 us | 8.25 us each | `signoff sim signoff/nemwakesar.toml wake --corner tt --out /tmp/det/wake_tt`, likewise ss_cold and ff_hot |

The frame case woke the macro exactly once at all three corners. The samples' trip errors range from -4.34 to +4.02 mV.

In the scratch deck, with the input 0.2 mV beyond the high threshold, the high side's latch nodes are half a supply apart 31 ns after the falling edge at tt, 42 ns at ss_cold and 23 ns at ff_hot. The low side fires once the high side has decided, and with its input 0.2 mV beyond the low threshold its latch nodes part 39, 52 and 31 ns after the edge. Both sit well inside the 250 ns before the controller samples.

The wake figure improved by one clock period at every corner. We read this as follows. The bench steps the input 1 ns after a falling edge. The old B plates held inp in both phases, so the old detector saw the input as it was at the falling edge. The new one follows the input until its tail fires (10 to 17 ns later), so it catches that step in the same cycle. The worst case should now be a step just after the tails fire, which still waits less than the 0.5 us that the plan allows.

## Attempts

Sigma of one comparator from the gate-offset sensitivities, at tt. Supply is the detector alone in the scratch deck at tt (0.53 uA for the old sizing).

| Step | Change | Sigma | Supply | Outcome |
|---|---|---|---|---|
| 0 | old sizing | 42 mV | 0.53 uA | cause found |
| 1 | B plates driven (differential) | 21 mV | 0.53 uA | every share halved, kept |
| 2 | pair 4 / 2, NMOS 1 / 1, C 5 x 5 um, tail 2 / 0.15 | 5.2 mV | | decision switches and drain resets now 1 to 1.6 mV each |
| 3 | pair 6 / 3, NMOS 2 / 1, PMOS 2 / 1, C 6 x 6 um | 4.1 mV | | as above |
| 4 | pair 8 / 2, NMOS 2 / 2, C 7 x 7 um | 4.6 mV | | the longer NMOS was worse (0.80 against 0.44) |
| 5 | step 3, decision NMOS 2 um, resets released early | 2.4 mV | | switches fixed |
| 6 to 8 | NMOS 4 / 1, tail 1 / 1 | 1.8 to 1.95 mV | | weaker tail helps the NMOS |
| 9 | pair 8 / 4, C 8 x 8 um | 1.5 mV | 1.9 uA | too costly, and -2.4 mV at the 300 mV band from crosstalk |
| 10 | no drain resets | 1.5 mV | | dropped, since the drains would then reset only through the NMOS and could keep history |
| 11 | slow release edge on the resets | worse | | dropped |
| 12 | drain resets 0.42 / 1 um | 1.2 mV | | kept |
| 13 | stagger by two more slow inverters | 1.5 mV | +0.2 uA | works, but the slow stages draw crowbar current |
| 14 | stagger on the high side's decision | | +0.02 uA | kept |
| 15 | pair 8 / 2, NMOS 2 / 1, PMOS 1 / 1, tail 0.5 / 2 | 1.5 mV | 1.35 uA | -4.5 mV at ss_cold, 300 mV band, 30 mV offset |
| 16 | decision switches and tail at ss_cold | | 1.41 to 1.48 uA | NMOS 2 um, PMOS 1 um, tail 0.5 / 4 gives -0.83 mV, kept |

## Open points

- The sleep current at ff_hot rose from 1.32 to 2.57 uA. In the scratch deck the detector alone draws 1.48 uA at tt against 0.53 uA before (2.09 against 0.86 uA at ff_hot), mostly the pair's gate and source charge (about 0.5 uA for the two pairs), the latch (0.2 uA) and the larger band capacitors (0.2 uA). This is above the plan's 1.5 uA for latches, detector, drivers and clock buffers asleep. With the logic's planned 2.0 uA the total would be about 4.6 uA of 5, so the logic's measured share decides whether the margin is enough.
- The wake bench's step, 1 ns after a falling edge, no longer gives the worst delay (see above). A step 40 ns after the edge, after both tails have fired at every corner, would.
- The sizing script's trip error covers only the bottom-plate settling, and it predicts zero at all corners. The measured errors without mismatch come from kickback and reach -0.82 mV at ss_cold.
