* ------------------------------------------------------------------------------
* ideal_subadc.spice : behavioural sub-ADC with known thresholds, tests only
* ------------------------------------------------------------------------------
* Comparator k flips at thr(k) + offset(k) + cmslope(k) (vcm - 0.6 V), where
* vcm is the input common mode. swap(k) exchanges its outputs, dead(k) keeps
* both low, and a comparator is also dead while vcm is above deadabove(k).
* The deck that includes it defines offset, cmslope, swap, dead and deadabove
* for k = 0 to 5.

.subckt ideal_comparator vdd vss inp inn refp refn clk outp outn
+ thr=0 offset=0 cmslope=0 swap=0 dead=0 deadabove=10
Bp rawp vss v = (v(clk) > 0.5*v(vdd) && {dead} == 0 && (v(inp)+v(inn))/2 < {deadabove})
+ ? ((((v(inp)-v(inn)-({thr})*(v(refp)-v(refn))-{offset}-{cmslope}*((v(inp)+v(inn))/2-0.6)) > 0) != ({swap} != 0)) ? v(vdd) : 0) : 0
Bn rawn vss v = (v(clk) > 0.5*v(vdd) && {dead} == 0 && (v(inp)+v(inn))/2 < {deadabove})
+ ? ((((v(inp)-v(inn)-({thr})*(v(refp)-v(refn))-{offset}-{cmslope}*((v(inp)+v(inn))/2-0.6)) > 0) != ({swap} != 0)) ? 0 : v(vdd)) : 0
Rp rawp outp 1k
Cp outp vss 10f
Rn rawn outn 1k
Cn outn vss 10f
.ends ideal_comparator

.subckt subadc vdd vss inp inn refp refn clk
+ outp5 outp4 outp3 outp2 outp1 outp0 outn5 outn4 outn3 outn2 outn1 outn0
X5 vdd vss inp inn refp refn clk outp5 outn5 ideal_comparator thr={5/8}
+ offset={offset5} cmslope={cmslope5} swap={swap5} dead={dead5} deadabove={deadabove5}
X4 vdd vss inp inn refp refn clk outp4 outn4 ideal_comparator thr={3/8}
+ offset={offset4} cmslope={cmslope4} swap={swap4} dead={dead4} deadabove={deadabove4}
X3 vdd vss inp inn refp refn clk outp3 outn3 ideal_comparator thr={1/8}
+ offset={offset3} cmslope={cmslope3} swap={swap3} dead={dead3} deadabove={deadabove3}
X2 vdd vss inp inn refp refn clk outp2 outn2 ideal_comparator thr={-1/8}
+ offset={offset2} cmslope={cmslope2} swap={swap2} dead={dead2} deadabove={deadabove2}
X1 vdd vss inp inn refp refn clk outp1 outn1 ideal_comparator thr={-3/8}
+ offset={offset1} cmslope={cmslope1} swap={swap1} dead={dead1} deadabove={deadabove1}
X0 vdd vss inp inn refp refn clk outp0 outn0 ideal_comparator thr={-5/8}
+ offset={offset0} cmslope={cmslope0} swap={swap0} dead={dead0} deadabove={deadabove0}
.ends subadc
