* ------------------------------------------------------------------------------
* mdac_flat.spice : trimmed flat MDAC in the extracted form
* ------------------------------------------------------------------------------
* Written by hand for the loop-break tests. It keeps the devices and nets that
* the AC benches cut or hold, numbered and named as an extraction gives them
* (xota/cmfb as xota_cmfb), with drain and source swapped on two devices and
* wiring as C elements. Sizes are the schematic's and do not matter here.

.subckt mdac vdd vss inp inn outp outn refp refn vcm vcmi ibias ph1 ph1b ph1e ph1eb ph2 ph2b
+ selp2 selp1 selp0 seln2 seln1 seln0 selz2 selz1 selz0 trim2 trim1 trim0
X0 xota_d1p sumn xota_tail vdd sg13_lv_pmos w=25u l=0.3u ng=4 ad=5p as=5p pd=30u ps=30u
X1 xota_d1n sump xota_tail vdd sg13_lv_pmos w=25u l=0.3u ng=4 ad=5p as=5p pd=30u ps=30u
X2 xota_tail xota_vbp vdd vdd sg13_lv_pmos w=92u l=0.5u
X3 vss xota_cmfb xota_tail vdd sg13_lv_pmos w=15u l=0.3u ng=3
X4 outp xota_o1p vss vss sg13_lv_nmos w=50u l=1.5u ng=10
X5 vss xota_o1n outn vss sg13_lv_nmos w=50u l=1.5u ng=10
X6 outp xota_vbp2 vdd vdd sg13_lv_pmos w=200u l=1u
X7 vdd xota_vbp2 outn vdd sg13_lv_pmos w=200u l=1u
X8 outp ph1 outn vss sg13_lv_nmos w=4u l=0.3u
X9 sump ph1e vcmi vss sg13_lv_nmos w=2u l=0.3u
X10 sumn ph1e vcmi vss sg13_lv_nmos w=2u l=0.3u
X11 outp xota_cmfb cap_cmim w=8.2u l=8.2u
X12 outn xota_cmfb cap_cmim w=8.2u l=8.2u
X13 sump botfp cap_cmim w=9.08u l=9.08u
X14 sumn botfn cap_cmim w=9.08u l=9.08u
X15 xota_o1p xota_zp vss rppd w=2u l=36u
C0 sump vss 18.5f
C1 sumn vss 18.7f
C2 sump xota_d1n 2.1f
C3 outp vss 1.1e-14
C4 botfp sump 0.4fF
.ends mdac
