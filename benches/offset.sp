* input offset of the common-centroid differential pairs

* supplies
Vdd vdd 0 {vdd}

* PMOS pair as the OTA input: 100 uA tail from the supply, well at the supply
Xp dp1 dp2 gp1 gp2 sp vdd ppair_w10_l1_f28
Itp vdd sp 100u
Vcmp gp2 0 0.5
Vidp gp1 gp2 0
Vdp1 dp1 0 1.0
Vdp2 dp2 0 1.0

* NMOS pair with its tail at 90 uA: 45 uA a device puts the 150/2 um devices at gm/ID = 15 at tt, with
* the source at 0.45 V (13 on ss, 19 at ff). They stay in moderate inversion at every corner, so that a
* missing finger, a tenth of the current over gm/ID, still reads several millivolts.
Xn dn1 dn2 gn1 gn2 sn 0 npair_w15_l2_f10
Itn sn 0 90u
Vcmn gn2 0 1.5
Vidn gn1 gn2 0
Vdn1 dn1 0 {vdd - 1.0}
Vdn2 dn2 0 {vdd - 1.0}

.control
set num_threads=1

* sweep V(G1) - V(G2) over +-50 mV and interpolate where the drain currents are equal
dc vidp -50m 50m 0.5m
let imbalance_pmos = i(vdp1) - i(vdp2)
meas dc balance_pmos when imbalance_pmos=0
let pmos_mv = 1e3 * balance_pmos
echo "pmos_offset_mv = $&pmos_mv"

dc vidn -50m 50m 0.5m
let imbalance_nmos = i(vdn1) - i(vdn2)
meas dc balance_nmos when imbalance_nmos=0
let nmos_mv = 1e3 * balance_nmos
echo "nmos_offset_mv = $&nmos_mv"
.endc
.end
