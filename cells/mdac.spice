* ------------------------------------------------------------------------------
* mdac.spice : 2.5-bit flip-around MDAC, gain of four
* ------------------------------------------------------------------------------
.include ota.spice
.include trim_switch.spice

.subckt mdac vdd vss inp inn outp outn refp refn vcm vcmi ibias
+ ph1 ph1b ph1e ph1eb ph2 ph2b selp2 selp1 selp0 seln2 seln1 seln0
+ selz2 selz1 selz0 trim2 trim1 trim0

* ---------------------------------------------------------------- amplifier
* P caps sit on the inverting input, so outp follows inp
XOTA  vdd vss sumn sump outp outn vcm vcmi ibias ph1 ph1b ph2 ph2b ota

* ---------------------------------------------------------------- capacitor array
* 125 fF units (9.08 um square with fringe), top plate on the summing node
XCFP  sump  botfp  cap_cmim w=9.08u l=9.08u                  $ feedback unit
XC2P  sump  bot2p  cap_cmim w=9.08u l=9.08u                  $ DAC unit
XC1P  sump  bot1p  cap_cmim w=9.08u l=9.08u                  $ DAC unit
XC0P  sump  bot0p  cap_cmim w=9.08u l=9.08u                  $ DAC unit
XCFN  sumn  botfn  cap_cmim w=9.08u l=9.08u                  $ feedback unit
XC2N  sumn  bot2n  cap_cmim w=9.08u l=9.08u                  $ DAC unit
XC1N  sumn  bot1n  cap_cmim w=9.08u l=9.08u                  $ DAC unit
XC0N  sumn  bot0n  cap_cmim w=9.08u l=9.08u                  $ DAC unit

* ---------------------------------------------------------------- top-plate reset
* opened by ph1e ahead of the input switches to fix the sampling instant
XTPP  sump  ph1e  vcmi  vss sg13_lv_nmos w=2u l=0.3u        $ 1 k at 0.35 V, 0.5 ns on 500 fF
XTPN  sumn  ph1e  vcmi  vss sg13_lv_nmos w=2u l=0.3u        $ 1 k at 0.35 V

* ---------------------------------------------------------------- input sampling
XSFPN inp   ph1   botfp vss sg13_lv_nmos w=2u l=0.3u        $ 2 k worst, 0.25 ns on 125 fF
XSFPP inp   ph1b  botfp vdd sg13_lv_pmos w=4u l=0.3u        $ covers the top of the range
XS2PN inp   ph1   bot2p vss sg13_lv_nmos w=2u l=0.3u
XS2PP inp   ph1b  bot2p vdd sg13_lv_pmos w=4u l=0.3u
XS1PN inp   ph1   bot1p vss sg13_lv_nmos w=2u l=0.3u
XS1PP inp   ph1b  bot1p vdd sg13_lv_pmos w=4u l=0.3u
XS0PN inp   ph1   bot0p vss sg13_lv_nmos w=2u l=0.3u
XS0PP inp   ph1b  bot0p vdd sg13_lv_pmos w=4u l=0.3u
XSFNN inn   ph1   botfn vss sg13_lv_nmos w=2u l=0.3u
XSFNP inn   ph1b  botfn vdd sg13_lv_pmos w=4u l=0.3u
XS2NN inn   ph1   bot2n vss sg13_lv_nmos w=2u l=0.3u
XS2NP inn   ph1b  bot2n vdd sg13_lv_pmos w=4u l=0.3u
XS1NN inn   ph1   bot1n vss sg13_lv_nmos w=2u l=0.3u
XS1NP inn   ph1b  bot1n vdd sg13_lv_pmos w=4u l=0.3u
XS0NN inn   ph1   bot0n vss sg13_lv_nmos w=2u l=0.3u
XS0NP inn   ph1b  bot0n vdd sg13_lv_pmos w=4u l=0.3u

* ---------------------------------------------------------------- feedback switches
XTRP  botfp outp  ph2 ph2b trim2 trim1 trim0 vdd vss trim_switch
XTRN  botfn outn  ph2 ph2b trim2 trim1 trim0 vdd vss trim_switch

* ---------------------------------------------------------------- select drivers
XDP2N selpb2 selp2 vss vss sg13_lv_nmos w=0.5u l=0.13u     $ PMOS gate is active low
XDP2P selpb2 selp2 vdd vdd sg13_lv_pmos w=1u   l=0.13u
XDP1N selpb1 selp1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XDP1P selpb1 selp1 vdd vdd sg13_lv_pmos w=1u   l=0.13u
XDP0N selpb0 selp0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XDP0P selpb0 selp0 vdd vdd sg13_lv_pmos w=1u   l=0.13u
XDZ2N selzb2 selz2 vss vss sg13_lv_nmos w=1u   l=0.13u
XDZ2P selzb2 selz2 vdd vdd sg13_lv_pmos w=2u   l=0.13u
XDZ1N selzb1 selz1 vss vss sg13_lv_nmos w=1u   l=0.13u
XDZ1P selzb1 selz1 vdd vdd sg13_lv_pmos w=2u   l=0.13u
XDZ0N selzb0 selz0 vss vss sg13_lv_nmos w=1u   l=0.13u
XDZ0P selzb0 selz0 vdd vdd sg13_lv_pmos w=2u   l=0.13u

* ---------------------------------------------------------------- DAC branches
* Each branch is 4 k at tt, 0.8 k gate and 3.2 k ballast. The P side takes
* refp on selp and the N side refn, so a selected cap adds +VR to D.
XRP2P refp  selpb2 rp2p  vdd sg13_lv_pmos w=10u  l=0.3u    $ 0.8 k at refp
XRP2B rp2p  bot2p  vss rppd w=0.5u l=6u                    $ 3.2 k ballast
XRN2P refn  seln2  rn2p  vss sg13_lv_nmos w=2.5u l=0.3u    $ 0.8 k at refn
XRN2B rn2p  bot2p  vss rppd w=0.5u l=6u                    $ 3.2 k ballast
XRP2N refn  selp2  rp2n  vss sg13_lv_nmos w=2.5u l=0.3u    $ 0.8 k at refn
XRP2C rp2n  bot2n  vss rppd w=0.5u l=6u                    $ 3.2 k ballast
XRN2N refp  selnb2 rn2n  vdd sg13_lv_pmos w=10u  l=0.3u    $ 0.8 k at refp
XRN2C rn2n  bot2n  vss rppd w=0.5u l=6u                    $ 3.2 k ballast

XRP1P refp  selpb1 rp1p  vdd sg13_lv_pmos w=10u  l=0.3u
XRP1B rp1p  bot1p  vss rppd w=0.5u l=6u
XRN1P refn  seln1  rn1p  vss sg13_lv_nmos w=2.5u l=0.3u
XRN1B rn1p  bot1p  vss rppd w=0.5u l=6u
XRP1N refn  selp1  rp1n  vss sg13_lv_nmos w=2.5u l=0.3u
XRP1C rp1n  bot1n  vss rppd w=0.5u l=6u
XRN1N refp  selnb1 rn1n  vdd sg13_lv_pmos w=10u  l=0.3u
XRN1C rn1n  bot1n  vss rppd w=0.5u l=6u

XRP0P refp  selpb0 rp0p  vdd sg13_lv_pmos w=10u  l=0.3u
XRP0B rp0p  bot0p  vss rppd w=0.5u l=6u
XRN0P refn  seln0  rn0p  vss sg13_lv_nmos w=2.5u l=0.3u
XRN0B rn0p  bot0p  vss rppd w=0.5u l=6u
XRP0N refn  selp0  rp0n  vss sg13_lv_nmos w=2.5u l=0.3u
XRP0C rp0n  bot0n  vss rppd w=0.5u l=6u
XRN0N refp  selnb0 rn0n  vdd sg13_lv_pmos w=10u  l=0.3u
XRN0C rn0n  bot0n  vss rppd w=0.5u l=6u

XDN2N selnb2 seln2 vss vss sg13_lv_nmos w=0.5u l=0.13u     $ N-side refp gate
XDN2P selnb2 seln2 vdd vdd sg13_lv_pmos w=1u   l=0.13u
XDN1N selnb1 seln1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XDN1P selnb1 seln1 vdd vdd sg13_lv_pmos w=1u   l=0.13u
XDN0N selnb0 seln0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XDN0P selnb0 seln0 vdd vdd sg13_lv_pmos w=1u   l=0.13u

* ---------------------------------------------------------------- zero state
* Every plate goes to vcm through its own branch, 4 k at tt like a DAC
* branch. A joined P and N pair floats in common mode and slows D = 0.
XZ2PN bot2p selz2  rz2p  vss sg13_lv_nmos w=3.6u l=0.3u    $ 0.8 k with the PMOS at 0.6 V
XZ2PP bot2p selzb2 rz2p  vdd sg13_lv_pmos w=18u  l=0.3u    $ 5x n, mid-rail at ss_cold
XZ2PB rz2p  vcm    vss rppd w=0.5u l=6u                    $ 3.2 k ballast
XZ2NN bot2n selz2  rz2n  vss sg13_lv_nmos w=3.6u l=0.3u
XZ2NP bot2n selzb2 rz2n  vdd sg13_lv_pmos w=18u  l=0.3u
XZ2NB rz2n  vcm    vss rppd w=0.5u l=6u

XZ1PN bot1p selz1  rz1p  vss sg13_lv_nmos w=3.6u l=0.3u
XZ1PP bot1p selzb1 rz1p  vdd sg13_lv_pmos w=18u  l=0.3u
XZ1PB rz1p  vcm    vss rppd w=0.5u l=6u
XZ1NN bot1n selz1  rz1n  vss sg13_lv_nmos w=3.6u l=0.3u
XZ1NP bot1n selzb1 rz1n  vdd sg13_lv_pmos w=18u  l=0.3u
XZ1NB rz1n  vcm    vss rppd w=0.5u l=6u

XZ0PN bot0p selz0  rz0p  vss sg13_lv_nmos w=3.6u l=0.3u
XZ0PP bot0p selzb0 rz0p  vdd sg13_lv_pmos w=18u  l=0.3u
XZ0PB rz0p  vcm    vss rppd w=0.5u l=6u
XZ0NN bot0n selz0  rz0n  vss sg13_lv_nmos w=3.6u l=0.3u
XZ0NP bot0n selzb0 rz0n  vdd sg13_lv_pmos w=18u  l=0.3u
XZ0NB rz0n  vcm    vss rppd w=0.5u l=6u

.ends mdac
