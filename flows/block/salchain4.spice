* salchain4 -- LVS schematic of the proof block: four orl12t__salbuf_1 stages, one per power-clock.
* Stage i is clocked by PCi; stage i+1 takes stage i's OUT/OUTB on A/AB.
* The well/substrate bias pins are tied as in the layout: VPB to VPWR, VNB to VGND (the tap cells'
* ntap/ptap and the shared n-well/substrate make them one net with the rails).
* Tap and fill cells hold no devices: they are left out here. In the extracted layout they are empty
* subcircuits (their supply ports are the same nets as the rails), which netgen flattens away.
* `overrowlint block` prepends the cell schematics (cells/<cell>/<cell>.spice) to this file for LVS.
.subckt salchain4 IN INB PC0 PC1 PC2 PC3 OUT OUTB VPWR VGND
Xs0 IN INB PC0 d0 d0b VGND VGND VPWR VPWR orl12t__salbuf_1
Xs1 d0 d0b PC1 d1 d1b VGND VGND VPWR VPWR orl12t__salbuf_1
Xs2 d1 d1b PC2 d2 d2b VGND VGND VPWR VPWR orl12t__salbuf_1
Xs3 d2 d2b PC3 OUT OUTB VGND VGND VPWR VPWR orl12t__salbuf_1
.ends salchain4
