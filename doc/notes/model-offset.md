# Model offset from a bench bias

The model's comparator offset first came from comparator_trim's deck as it stands: the comparator alone, inputs through 1 kOhm, fed by a 1 uA bench sink, at the trim code that converter_dc's search found. converter_dc then gave model_error_lsb of 0, 1 and 1 at tt, ss_cold and ff_hot (`signoff sim signoff/nemwakesar.toml converter_dc` at each corner, commit 494ea9f). The row held, but the model's codes sat one below the transistors' at three inputs at ss_cold and one above at one input at ff_hot.

Cause: the offset at the code found came out wrong. The macro itself, converting inputs a millivolt apart at the trim codes its search found (12 at ss_cold, 13 at ff_hot), puts its first decision's threshold between 0 and +1 mV at both corners (a Macro session outside signoff, on the netlists of CI's run of commit 72bab86 with the controller of commit 16cebe3). The characterisation gave +1.45 mV at ss_cold and -0.65 mV at ff_hot, the wrong sign there. The trim step follows the bias current, and codes 12 and 13 lie three and four steps from zero, so the bench's fixed 1 uA moves the offset at those codes by up to a millivolt.

Fix: the characterisation now feeds the comparator from the bias block, as in the converter. The offsets at the same codes become +0.59 mV at ss_cold and +0.62 mV at ff_hot, inside the macro's bracket at both corners (same netlists, outside signoff). converter_dc then gives model_error_lsb of 0 at ss_cold and ff_hot (`signoff sim` on the working tree of commit f12398a with this change).

Two further characterisations were tried on older netlists (those of commit e123626) and are not kept: the bias block alone, and the comparator behind the sampler and both arrays, deciding at the first falling edge after the sampler opens. They agreed with each other on those netlists, so the array and the kickback onto the held plates add nothing that the bias block does not.
