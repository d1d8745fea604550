* ------------------------------------------------------------------------------
* trim_codes.spice : production trim code of each process
* ------------------------------------------------------------------------------
* The codes are the residue bench's search picks at each process, 1.2 V and
* 27 C, on the extracted core with the referenced CMFB (signoff run
* signoff/budset.toml, trim_code of the residue bench at tt, ss_cold and
* ff_hot). The corner library's NMOS dphibo tells
* the deck its process: 0.99 at tt, 1.21 at ss and 0.81 at ff. The skewed
* processes take the tt code.

.param trim_tt = 3
.param trim_ss = 2
.param trim_ff = 5
.param trim_code = {sg13g2_lv_nmos_dphibo > 1.15 ? trim_ss : (sg13g2_lv_nmos_dphibo < 0.86 ? trim_ff : trim_tt)}
* the deck echoes trim_used as its trim_code figure
.csparam trim_used = {trim_code}
.param trim_bit2 = {floor(trim_code / 4)}
.param trim_bit1 = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param trim_bit0 = {trim_code - 2 * floor(trim_code / 2)}
