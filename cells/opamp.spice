* Fully differential two-stage Miller opamp
.subckt opamp inp inn outp outn vcm ib vdd vss
* sense kept apart so the loop-gain testbench can open both common-mode loops at the outputs
xota inp inn outp outn cms vcm ib vdd vss core_ota
xsense outp outn cms vss core_cmsense
.ends opamp
