# OTA layout: first DRC and GDS errors

## Cause
The first version of layout/ota.tcl put each band's substrate or well tap 0.25 um below the diffusion of its devices, the distance that the kit's generators use for their own guard rings. Our taps are plain strips, so their pSD and nSD implants came within 0.3 um of the nMOS gates and 0.09 um of the diffusion contacts. KLayout's deck (`signoff run signoff/ota.toml --only drc`) reported 126 pSD.j, 607 Cnt.g1 and 45 pSD.e errors. Metal1 covered only the tap's contact row, so four tap ends had no Metal1 endcap over their last contact (M1.c1).

Magic also reported GDS problems when writing the layout. The via3 areas on the narrow trunks were 0.1 um wide, and the TopVia1 areas were 0.42 um square, both smaller than the cut and border that Magic's output rules place in a contact area (0.19 um with a 0.005 um border for Via3, 0.42 um with a 0.1 um border for TopVia1).

## Fix
The taps sit 0.55 um below the device diffusion, with Metal1 over the whole tap strip. Via3 areas are the trunk width less 0.1 um, and TopVia1 areas are 0.62 um square. The next DRC run gave zero errors, and LVS matched 66 devices and 13 ports. scripts/layout.tcl now fails when Magic reports a problem while writing the GDS.
