* ------------------------------------------------------------------------------
* trim_switch.spice : 3-bit trimmable feedback switch with rppd ballast
* ------------------------------------------------------------------------------
* Conductance is the base branch plus trim x the 1x branch. Each branch is a
* transmission gate in series with an rppd ballast that carries 80% of the
* branch resistance at tt, so r_f follows the DAC branches over supply and
* temperature. The PMOS is five times the NMOS width because the NMOS alone
* loses most of its overdrive at mid-rail at ss_cold.
*
*   branch   R at tt   gate    ballast
*   base     9.3 k     1.9 k   7.4 k
*   4x      15.9 k     3.2 k  12.7 k
*   2x      31.9 k     6.4 k  25.5 k
*   1x      63.7 k     9.5 k  54.2 k
*
* r_f runs from 9.3 k (code 0) to 4.6 k (code 7) in steps of about 10%. The
* worst-step optimum of this two-stage OTA lies near 6.3 k at tt (code 3).

.subckt trim_switch a b en enb trim2 trim1 trim0 vdd vss

* ---------------------------------------------------------------- branch enables
* gate = en and trim, from a NAND and an inverter per bit
XN2A  n2a  en    vss   vss sg13_lv_nmos w=0.5u l=0.13u   $ logic
XN2B  g2b  trim2 n2a   vss sg13_lv_nmos w=0.5u l=0.13u   $ logic
XP2A  g2b  en    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u   $ logic
XP2B  g2b  trim2 vdd   vdd sg13_lv_pmos w=0.5u l=0.13u   $ logic
XN2I  g2   g2b   vss   vss sg13_lv_nmos w=1u   l=0.13u   $ drives 2.0u/10u gates
XP2I  g2   g2b   vdd   vdd sg13_lv_pmos w=2u   l=0.13u   $ drives 2.0u/10u gates

XN1A  n1a  en    vss   vss sg13_lv_nmos w=0.5u l=0.13u   $ logic
XN1B  g1b  trim1 n1a   vss sg13_lv_nmos w=0.5u l=0.13u   $ logic
XP1A  g1b  en    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u   $ logic
XP1B  g1b  trim1 vdd   vdd sg13_lv_pmos w=0.5u l=0.13u   $ logic
XN1I  g1   g1b   vss   vss sg13_lv_nmos w=0.5u l=0.13u   $ light load
XP1I  g1   g1b   vdd   vdd sg13_lv_pmos w=1u   l=0.13u   $ light load

XN0A  n0a  en    vss   vss sg13_lv_nmos w=0.5u l=0.13u   $ logic
XN0B  g0b  trim0 n0a   vss sg13_lv_nmos w=0.5u l=0.13u   $ logic
XP0A  g0b  en    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u   $ logic
XP0B  g0b  trim0 vdd   vdd sg13_lv_pmos w=0.5u l=0.13u   $ logic
XN0I  g0   g0b   vss   vss sg13_lv_nmos w=0.5u l=0.13u   $ light load
XP0I  g0   g0b   vdd   vdd sg13_lv_pmos w=1u   l=0.13u   $ light load

* ---------------------------------------------------------------- base branch
XNB   a    en    mb    vss sg13_lv_nmos w=1.53u l=0.3u   $ 1.9 k with the PMOS at 0.6 V
XPB   a    enb   mb    vdd sg13_lv_pmos w=7.7u  l=0.3u   $ 5x n, mid-rail at ss_cold
XRB   mb   b     vss rppd w=0.5u l=14.2u                 $ 7.4 k ballast

* ---------------------------------------------------------------- 4x branch
XN4   a    g2    m4    vss sg13_lv_nmos w=0.88u l=0.3u   $ 3.2 k
XP4   a    g2b   m4    vdd sg13_lv_pmos w=4.4u  l=0.3u   $ 5x n
XR4   m4   b     vss rppd w=0.5u l=24.4u                 $ 12.7 k ballast

* ---------------------------------------------------------------- 2x branch
XN2   a    g1    m2    vss sg13_lv_nmos w=0.45u l=0.3u   $ 6.4 k
XP2   a    g1b   m2    vdd sg13_lv_pmos w=2.24u l=0.3u   $ 5x n
XR2   m2   b     vss rppd w=0.5u l=49.3u                 $ 25.5 k ballast

* ---------------------------------------------------------------- 1x branch
XN1   a    g0    m1    vss sg13_lv_nmos w=0.3u  l=0.3u   $ 9.5 k, narrowest contacted finger
XP1   a    g0b   m1    vdd sg13_lv_pmos w=1.5u  l=0.3u   $ 5x n
XR1   m1   b     vss rppd w=0.5u l=105u                  $ 54.2 k ballast, 85% of the branch

.ends trim_switch
