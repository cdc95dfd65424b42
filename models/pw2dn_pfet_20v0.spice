* Drain junction of the 20 V pfet, kept as the pessimistic bound of the p-well leakage.
* The card is that of the PDK's
* libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pfet_20v0__parasitic__diode_pw2dn.model.spice with every
* figure unchanged except rs, which is 0 for the same reason as in pw2dn.spice. scalm is left out
* because ngspice ignores it on a diode.
* The multipliers below are the .param values of that file, without their prefixes. ajunction_mult and
* pjunction_mult of sky130_fd_pr__model__parasitic__diode_pw2dn are not in the combined library. They
* are taken from the tt corner, libs.tech/ngspice/corners/tt/nonfet.spice, and scale cj and cjsw only.
.subckt pw2dn_pfet_20v0 a c area=1 perim=1
.param pwdrainjunction_mult = 7.5058e-01
.param pwdrainmjswjunction_mult = 8.3390e-1
.param pwdrainpbswjunction_mult = 1.0204e+0
.param pwdrainctjunction_mult = 1.0
.param breakdown = 31.0
.param cj_mult = 1.199716e+0
.param mj_mult = 3.8681e-1
.param php_mult = 1.0
.param tphp_mult = 1.25
.param n_mult = 1.0
.param ajunction_mult = 9.8200e-01
.param pjunction_mult = 9.6304e-01

dpw2dn a c pw2dn_pfet_20v0_card area={area} pj={perim}
.model pw2dn_pfet_20v0_card d
+ level = 3.0
+ tlevc = 1.0
+ area = 1.0e+12
* CAPACITANCE
+ cj = {0.00038945*pwdrainjunction_mult*1e-12*ajunction_mult*cj_mult}
+ mj = {0.63982*pwdrainmjswjunction_mult*mj_mult}
+ pb = {0.58758*pwdrainpbswjunction_mult}
+ cjsw = {3.743e-010*pwdrainjunction_mult*1e-6*pjunction_mult*cj_mult}
+ mjsw = {0.80357*pwdrainmjswjunction_mult}
+ php = {0.2500*pwdrainpbswjunction_mult*php_mult}
+ cta = {0.0016157*pwdrainctjunction_mult}
+ ctp = {0.0008*pwdrainctjunction_mult}
+ tpb = 0.0010003
+ tphp = {0.000675*tphp_mult}
* CURRENT
+ js = {1.4693e-017*150}
+ jsw = {7.41e-018*150}
+ n = {1.0791*n_mult}
+ rs = 0
+ ik = {2.08e-009/1e-12}
+ ikr = {0/1e-12}
+ bv = {breakdown}
+ ibv = 0.00106
+ trs = 0
+ xti = 3.0
+ eg = 0.65
+ tref = 30
* DEFAULTS
+ tcv = 0
+ gap1 = 0.000473
+ gap2 = 1110.0
+ ttt1 = 0
+ ttt2 = 0
+ tm1 = 0
+ tm2 = 0
+ lm = 0
+ lp = 0
+ wm = 0
+ wp = 0
+ xm = 0
+ xoi = 10000.0
+ xom = 10000
+ xp = 0
+ xw = 0
.ends pw2dn_pfet_20v0
