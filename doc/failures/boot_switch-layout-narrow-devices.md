# Bootstrapped switch layout: DRC errors on the narrow devices

## Cause
The bootstrapped switch is the first layout with devices narrower than 0.5 um (0.3 um for the enable inverter, xoff and xmidup, and 0.15 um by 2 um for the late pull-down xlaten). The kit's MOS generator draws each source and drain contact with just its own metal1 pad, which is 0.3 by 0.21 um at 0.15 um and 0.3 by 0.36 um at 0.3 um. At 0.15 um the pad also stands 0.03 um above the diffusion, and the gate contact's metal1, which the generator draws across the whole gate length, starts 0.12 um above it. The first `signoff run signoff/ota.toml --only drc,lvs` passed LVS but gave 8 M1.d errors (metal1 area under 0.09 um2) on the 0.15 and 0.3 um devices and 2 M1.b errors (metal1 space under 0.18 um) at the two ends of xlaten's gate contact.

## Attempts
1. Metal1 drawn on 0.3 um further down from every source and drain contact of a device under 0.5 um wide, clear of the substrate tap. The M1.d errors went, and the 2 M1.b errors stayed.
2. The gate contact drawn at half coverage (the generator's polycov 50) on devices under 0.3 um. The generator then placed fewer poly contacts but kept the contact's metal1 across the gate, and the 2 M1.b errors stayed.
3. The gate contact moved 0.1 um further out (the generator's gate_to_polycont, 0.32 um instead of 0.22 um) on devices under 0.3 um. DRC passed with zero errors and LVS matched.

## Fix
Attempts 1 and 3 are kept in layout/draw.tcl. Neither applies to a device of the OTA or the bias block, whose GDS came out the same as before, shape for shape (`strmxor`).
