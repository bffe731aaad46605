# Detector charge in the sample

After the detector's band capacitors grew from 20 to about 75 fF (design notes: detector mismatch), converter_dc showed a gain error of about one code at the ends of the range. At tt the code for -0.9 of full scale was 52 against 51, and for +0.6 and +0.9 of full scale 818 and 971 against 819 and 972 (full sign-off run on a clean clone of commit 919a6ab). Before the change the same inputs gave exact codes at tt.

The controller kept the detector running while awake. Every rising edge ends the detector's decision phase, and its reset phase puts the bottoms of two band capacitors on each input pin (A2 on inn for the high side, for example). The sampler opens on a rising edge too (r6), so the charge of those capacitors, which grows with the difference between the pin and the threshold it held, reached the pins while the sampler opened. Through the 1 kOhm source it had no time to settle, and the error grew with the input, as a gain error does.

Fix: the controller holds the detector in its reset phase from r0 of each frame until the sampler has opened at r6 (det_en low). The detector runs again from r7, so its decision at f14, which the controller reads at the end of the frame, is unchanged.

With the fix, converter_dc at tt gives every code exact again (`signoff sim signoff/nemwakesar.toml converter_dc --corner tt` on the fixed tree, schematic with the extracted core).
