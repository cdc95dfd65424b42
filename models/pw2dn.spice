* Isolated p-well (a) to deep n-well (c) junction, area in um2 and perim in um as the kit takes them.
* The card is sky130_fd_pr__model__parasitic__diode_pw2dn of the PDK's
* libs.tech/combined/continuous/models_diodes.spice with every figure unchanged except rs, which is 0.
* The kit's rs of 900e-12 puts a 1e9 S conductance beside femtoampere currents, and with it the
* amplifier's .op fails to converge (doc/runs/junction_card_kit.sp). The series resistance of a well
* junction does not matter at these currents.
* leak scales js and jsw only. cj, cjsw and bv take sw_pw_dnw_cj and sw_func_pw_dnw_cj from the
* combined library, which must be loaded first.
* The layout's include passes pw2dn_leak as leak, and a corner's parameter can raise it.
.param pw2dn_leak=1
.subckt pw2dn a c area=1 perim=1 leak=1
dpw2dn a c pw2dn_card area={area} pj={perim}
.model pw2dn_card d
+ level = 3
+ tlevc = 1
+ area = 1e12
* CAPACITANCE
+ cj = {sw_pw_dnw_cj*1e-12}
+ mj = 0.33982
+ pb = 0.58758
+ cjsw = {3.743e-010*1e-6*sw_func_pw_dnw_cj}
+ mjsw = 0.23357
+ php = 0.5348
+ cta = 0.0016157
+ ctp = 0.0008
+ tpb = 0.0025003
+ tphp = 0.001675
* CURRENT
+ js = {1.4693e-017*leak}
+ jsw = {7.41e-018*leak}
+ n = 1.0791
+ rs = 0
+ ik = {2.08e-009/1e-12}
+ ikr = {0/1e-12}
+ bv = {16.38/(1+0.3*(sw_func_pw_dnw_cj-1))}
+ ibv = 0.00106
+ trs = 0
+ eg = 1.17
+ xti = 3.0
+ tref = 30
* DEFAULTS
+ tcv = 0
+ gap1 = 0.000473
+ gap2 = 1110
+ ttt1 = 0
+ ttt2 = 0
+ tm1 = 0
+ tm2 = 0
+ lm = 0
+ lp = 0
+ wm = 0
+ wp = 0
+ xm = 0
+ xoi = 10000
+ xom = 10000
+ xp = 0
+ xw = 0
.ends pw2dn
