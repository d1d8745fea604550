* ------------------------------------------------------------------------------
* next_stage.spice : next pipeline stage as seen by the MDAC outputs
* ------------------------------------------------------------------------------
* 0.25 pF a side, bottom-plate sampled. The top plates open on ph2e, the
* input switches on ph2, and the bottom plates are joined while clear is high
* (the next stage's own amplify phase).

.subckt next_stage outp outn ph2 ph2b ph2e clear vcmi vdd vss

* ---------------------------------------------------------------- input switches
XSPN  outp  ph2   botp  vss  sg13_lv_nmos w=4u l=0.3u       $ tracks 0.25 pF well inside ph2
XSPP  outp  ph2b  botp  vdd  sg13_lv_pmos w=8u l=0.3u       $ 2x n for the top of the swing
XSNN  outn  ph2   botn  vss  sg13_lv_nmos w=4u l=0.3u       $ as XSPN
XSNP  outn  ph2b  botn  vdd  sg13_lv_pmos w=8u l=0.3u       $ as XSPP

* ---------------------------------------------------------------- sampling capacitors
XCP   topp  botp  cap_cmim w=12.9u l=12.9u                  $ 12.9 um square gives 0.25 pF
XCN   topn  botn  cap_cmim w=12.9u l=12.9u                  $ as XCP

* ---------------------------------------------------------------- top plates and clear
XTP   topp  ph2e  vcmi  vss  sg13_lv_nmos w=1u l=0.3u       $ 1 um: at 2 um its charge cost 0.18% of gain
XTN   topn  ph2e  vcmi  vss  sg13_lv_nmos w=1u l=0.3u       $ as XTP
XCLR  botp  clear botn  vss  sg13_lv_nmos w=2u l=0.3u       $ empties the pair within one phase

* ---------------------------------------------------------------- held residue probe
* Bench probe only. It reads the voltage across both capacitors, draws no
* current and loads nothing, so v(xload.held) is the residue that the next
* stage holds once ph2e has opened its top plates.
Bheld held  vss  v=v(botp)-v(topp)-v(botn)+v(topn)

.ends next_stage
