* ------------------------------------------------------------------------------
* next_stage.spice : next pipeline stage as seen by the MDAC outputs
* ------------------------------------------------------------------------------
* 0.25 pF a side, bottom-plate sampled. The top plates open on ph2e, the
* input switches on ph2, and the bottom plates are joined while clear is high
* (the next stage's own amplify phase). The held residue is the voltage
* across the capacitors, (botp - topp) - (botn - topn).

.subckt next_stage outp outn ph2 ph2b ph2e clear vcmi vdd vss

XSPN  outp  ph2   botp  vss  sg13_lv_nmos w=4u l=0.3u
XSPP  outp  ph2b  botp  vdd  sg13_lv_pmos w=8u l=0.3u
XSNN  outn  ph2   botn  vss  sg13_lv_nmos w=4u l=0.3u
XSNP  outn  ph2b  botn  vdd  sg13_lv_pmos w=8u l=0.3u

XCP   topp  botp  cap_cmim w=12.9u l=12.9u
XCN   topn  botn  cap_cmim w=12.9u l=12.9u

XTP   topp  ph2e  vcmi  vss  sg13_lv_nmos w=1u l=0.3u
XTN   topn  ph2e  vcmi  vss  sg13_lv_nmos w=1u l=0.3u

XCLR  botp  clear botn  vss  sg13_lv_nmos w=2u l=0.3u

.ends next_stage
