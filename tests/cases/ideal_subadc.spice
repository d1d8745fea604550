* ------------------------------------------------------------------------------
* ideal_subadc.spice : behavioural sub-ADC with known thresholds, tests only
* ------------------------------------------------------------------------------
* Comparator k flips at thr(k) + offset(k). swap(k) exchanges its outputs and
* dead(k) keeps both low, as a comparator that never decides. The deck
* that includes it defines offset0..5, swap0..5 and dead0..5.

.subckt subadc vdd vss inp inn refp refn clk
+ outp5 outp4 outp3 outp2 outp1 outp0 outn5 outn4 outn3 outn2 outn1 outn0
Bp0 rawp0 vss v = (v(clk) > 0.5*v(vdd) && dead0 == 0) ? ((((v(inp)-v(inn)-(-5/8)*(v(refp)-v(refn))-offset0) > 0) != (swap0 != 0)) ? v(vdd) : 0) : 0
Bn0 rawn0 vss v = (v(clk) > 0.5*v(vdd) && dead0 == 0) ? ((((v(inp)-v(inn)-(-5/8)*(v(refp)-v(refn))-offset0) > 0) != (swap0 != 0)) ? 0 : v(vdd)) : 0
Rp0 rawp0 outp0 1k
Cp0 outp0 vss 10f
Rn0 rawn0 outn0 1k
Cn0 outn0 vss 10f
Bp1 rawp1 vss v = (v(clk) > 0.5*v(vdd) && dead1 == 0) ? ((((v(inp)-v(inn)-(-3/8)*(v(refp)-v(refn))-offset1) > 0) != (swap1 != 0)) ? v(vdd) : 0) : 0
Bn1 rawn1 vss v = (v(clk) > 0.5*v(vdd) && dead1 == 0) ? ((((v(inp)-v(inn)-(-3/8)*(v(refp)-v(refn))-offset1) > 0) != (swap1 != 0)) ? 0 : v(vdd)) : 0
Rp1 rawp1 outp1 1k
Cp1 outp1 vss 10f
Rn1 rawn1 outn1 1k
Cn1 outn1 vss 10f
Bp2 rawp2 vss v = (v(clk) > 0.5*v(vdd) && dead2 == 0) ? ((((v(inp)-v(inn)-(-1/8)*(v(refp)-v(refn))-offset2) > 0) != (swap2 != 0)) ? v(vdd) : 0) : 0
Bn2 rawn2 vss v = (v(clk) > 0.5*v(vdd) && dead2 == 0) ? ((((v(inp)-v(inn)-(-1/8)*(v(refp)-v(refn))-offset2) > 0) != (swap2 != 0)) ? 0 : v(vdd)) : 0
Rp2 rawp2 outp2 1k
Cp2 outp2 vss 10f
Rn2 rawn2 outn2 1k
Cn2 outn2 vss 10f
Bp3 rawp3 vss v = (v(clk) > 0.5*v(vdd) && dead3 == 0) ? ((((v(inp)-v(inn)-(1/8)*(v(refp)-v(refn))-offset3) > 0) != (swap3 != 0)) ? v(vdd) : 0) : 0
Bn3 rawn3 vss v = (v(clk) > 0.5*v(vdd) && dead3 == 0) ? ((((v(inp)-v(inn)-(1/8)*(v(refp)-v(refn))-offset3) > 0) != (swap3 != 0)) ? 0 : v(vdd)) : 0
Rp3 rawp3 outp3 1k
Cp3 outp3 vss 10f
Rn3 rawn3 outn3 1k
Cn3 outn3 vss 10f
Bp4 rawp4 vss v = (v(clk) > 0.5*v(vdd) && dead4 == 0) ? ((((v(inp)-v(inn)-(3/8)*(v(refp)-v(refn))-offset4) > 0) != (swap4 != 0)) ? v(vdd) : 0) : 0
Bn4 rawn4 vss v = (v(clk) > 0.5*v(vdd) && dead4 == 0) ? ((((v(inp)-v(inn)-(3/8)*(v(refp)-v(refn))-offset4) > 0) != (swap4 != 0)) ? 0 : v(vdd)) : 0
Rp4 rawp4 outp4 1k
Cp4 outp4 vss 10f
Rn4 rawn4 outn4 1k
Cn4 outn4 vss 10f
Bp5 rawp5 vss v = (v(clk) > 0.5*v(vdd) && dead5 == 0) ? ((((v(inp)-v(inn)-(5/8)*(v(refp)-v(refn))-offset5) > 0) != (swap5 != 0)) ? v(vdd) : 0) : 0
Bn5 rawn5 vss v = (v(clk) > 0.5*v(vdd) && dead5 == 0) ? ((((v(inp)-v(inn)-(5/8)*(v(refp)-v(refn))-offset5) > 0) != (swap5 != 0)) ? 0 : v(vdd)) : 0
Rp5 rawp5 outp5 1k
Cp5 outp5 vss 10f
Rn5 rawn5 outn5 1k
Cn5 outn5 vss 10f
.ends subadc
