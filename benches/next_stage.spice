* ------------------------------------------------------------------------------
* next_stage.spice : next pipeline stage as seen by the MDAC outputs
* ------------------------------------------------------------------------------
* 0.25 pF a side, bottom-plate sampled. The top plates open on ph2e and the
* input switches on ph2. In its own amplify phase a flip-around next stage
* puts each bottom plate on a reference by its decision, so pos takes botp to
* refp and botn to refn after a positive residue, and neg the other way.

.subckt next_stage outp outn ph2 ph2b ph2e pos posb neg negb refp refn vcmi vdd vss

* ---------------------------------------------------------------- input switches
XSPN  outp  ph2   botp  vss  sg13_lv_nmos w=4u l=0.3u       $ tracks 0.25 pF well inside ph2
XSPP  outp  ph2b  botp  vdd  sg13_lv_pmos w=8u l=0.3u       $ 2x n for the top of the swing
XSNN  outn  ph2   botn  vss  sg13_lv_nmos w=4u l=0.3u       $ as XSPN
XSNP  outn  ph2b  botn  vdd  sg13_lv_pmos w=8u l=0.3u       $ as XSPP

* ---------------------------------------------------------------- sampling capacitors
XCP   topp  botp  cap_cmim w=12.9u l=12.9u                  $ 12.9 um square gives 0.25 pF
XCN   topn  botn  cap_cmim w=12.9u l=12.9u                  $ as XCP

* ---------------------------------------------------------------- top plates
XTP   topp  ph2e  vcmi  vss  sg13_lv_nmos w=1u l=0.3u       $ 1 um: at 2 um its charge cost 0.18% of gain
XTN   topn  ph2e  vcmi  vss  sg13_lv_nmos w=1u l=0.3u       $ as XTP

* ---------------------------------------------------------------- reference levels
XPRP  botp  posb  refp  vdd  sg13_lv_pmos w=8u l=0.3u       $ refp through PMOS, as the DAC branches
XPRN  botp  neg   refn  vss  sg13_lv_nmos w=2u l=0.3u       $ refn through NMOS
XNRP  botn  negb  refp  vdd  sg13_lv_pmos w=8u l=0.3u       $ as XPRP
XNRN  botn  pos   refn  vss  sg13_lv_nmos w=2u l=0.3u       $ as XPRN

* ---------------------------------------------------------------- held residue probe
* Bench probe only. It reads the voltage across both capacitors, draws no
* current and loads nothing, so v(xload.held) is the residue that the next
* stage holds once ph2e has opened its top plates.
Bheld held  vss  v=v(botp)-v(topp)-v(botn)+v(topn)

.ends next_stage

* ------------------------------------------------------------------------------
* Decision of the next stage, for the whole-stage decks
* ------------------------------------------------------------------------------
* sign is the next stage's decision on the residue it took in our ph2, held
* through our ph1. pos and neg are asserted only in our ph1 (ph2 low).

.subckt next_stage_decision ph2 sign pos posb neg negb vdd vss
XSBN  signb  sign  vss  vss  sg13_lv_nmos w=0.5u l=0.13u    $ logic
XSBP  signb  sign  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u    $ logic

XPNA  pos    ph2   vss  vss  sg13_lv_nmos w=0.5u l=0.13u    $ pos = nor(ph2, signb)
XPNB  pos    signb vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XPPA  pmid   ph2   vdd  vdd  sg13_lv_pmos w=2u   l=0.13u    $ stacked pull-up
XPPB  pos    signb pmid vdd  sg13_lv_pmos w=2u   l=0.13u
XPIN  posb   pos   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XPIP  posb   pos   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u

XNNA  neg    ph2   vss  vss  sg13_lv_nmos w=0.5u l=0.13u    $ neg = nor(ph2, sign)
XNNB  neg    sign  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XNPA  nmid   ph2   vdd  vdd  sg13_lv_pmos w=2u   l=0.13u    $ stacked pull-up
XNPB  neg    sign  nmid vdd  sg13_lv_pmos w=2u   l=0.13u
XNIN  negb   neg   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XNIP  negb   neg   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
.ends next_stage_decision
