# Preamp pfet gate contacts too close to the diffusion

The first GDS of the preamp failed Magic's full rules with 11 errors "poly contact spacing to P-diffusion < 0.235um (licon.9 + psdm.5a)", all on the gate contacts of the bias pfets (`signoff run signoff/preamp.toml --only drc`). The gate contact sat 0.20 um from the diffusion, which is enough for an nfet but not next to p+ diffusion, where the implant rule adds to the contact spacing.

Fix: every gate contact in the preamp's rows is placed 0.25 um from its diffusion.
