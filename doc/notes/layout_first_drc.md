# DRC errors of the drawn core

Magic's full rules found these errors on the first passes of the layout script and after the cell was narrowed. Each was fixed in the script, and both DRC decks are now clean.

| Rule | Where | Cause | Fix |
|---|---|---|---|
| met1.2, met2.2 | sn via on the input NMOS (W=0.5), then the sp and sn jumpers of the narrowed cell | the via's m1 pad came within 0.14 um of the gate contact beside the short diffusion, and later the jumpers came within 0.13 um of the via2 pads under the straps | the sp and sn jumpers run 0.3 um inside the diffusion edge that faces the channel |
| met2.2, via2.2 | gates of the L=0.5 pull-up units | a via pad on the gate contact lies 0.395 um from the drain line, closer than a pad and a line allow | the gate runs on m1 to its track and steps 0.45 um toward the source before its vias, where the source goes to a rail |
| met3.6 | via stacks from the MIM plates to the rails | a 0.44 um m3 pad is below the 0.24 um² minimum area | via3 pads are 0.5 um square |
| capm.11, met3.3d | tracks and vias beside the MIMs | other m3 must stand 1.34 um from a top plate and 0.4 um from a wide plate | track ends stop 1.6 um short of the plate, vbp reaches C1 on m4 through the plate's own via3 strip, and the plates end 1.6 um below the vdd rail that carries C1's vias |
| met1.2 | starving gate vias under the straps | once the straps moved over the starving gate contacts, an upright via pad came within 0.14 um of the source column above or below | those two vias are laid flat, 0.26 um tall |
| met3.2 | via2 pads on the line tracks | a 0.4 um pad on a 0.35 um track left 25 nm notches | tracks and via2 pads are both 0.33 um tall |
| nwell.2a | the narrowed delay cell | the kit generator's own n-well around each PMOS reached below the painted cell well once the p row sat on the channel edge | the cell well starts 0.8 um below the vbp strap |
