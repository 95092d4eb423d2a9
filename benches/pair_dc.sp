pair_dc: systematic input offset of the cc_pair cells
* Both drains are held at vdd - 0.5 V (the cascode source in the gain stage).
* A servo moves the gate common mode until the source node sits at 0.23 V,
* the tail voltage that the stage's replica holds, while a bench current
* source draws the tail current. The differential gate voltage vid is swept,
* and the offset is the V(G1) - V(G2) at which both drain currents are equal,
* interpolated between sweep points.
*
* cc_pair runs at the gain stage's density, 1.65 mA in each 20 um device.
* cc_pair_long runs at 5 uA/um, 40 uA in each 8 um device.

.param vtail = 0.23
.param vdrain = {vdd - 0.5}

Vid id 0 0

* cc_pair
Xshort d1s d2s g1s g2s ss 0 cc_pair
Vd1s d1s 0 {vdrain}
Vd2s d2s 0 {vdrain}
Its ss 0 3.3m
Ecms cms 0 vol = {vtail + 1000 * (vtail - v(ss))}
E1s g1s cms id 0 0.5
E2s g2s cms id 0 -0.5

* cc_pair_long
Xlong d1l d2l g1l g2l sl 0 cc_pair_long
Vd1l d1l 0 {vdrain}
Vd2l d2l 0 {vdrain}
Itl sl 0 80u
Ecml cml 0 vol = {vtail + 1000 * (vtail - v(sl))}
E1l g1l cml id 0 0.5
E2l g2l cml id 0 -0.5

.control
set noaskquit
dc Vid -0.05 0.05 0.0001
let dis = i(Vd2s) - i(Vd1s)
let dil = i(Vd2l) - i(Vd1l)
meas dc vos_short when dis=0
meas dc vos_long when dil=0
let offset_signed_mv = vos_short * 1000
let offset_long_signed_mv = vos_long * 1000
let offset_mv = abs(offset_signed_mv)
let offset_long_mv = abs(offset_long_signed_mv)
echo "offset_signed_mv = $&offset_signed_mv"
echo "offset_mv = $&offset_mv"
echo "offset_long_signed_mv = $&offset_long_signed_mv"
echo "offset_mv = $&offset_long_mv"
op
echo "tail_short_v = $&v(ss)"
echo "tail_long_v = $&v(sl)"
echo "cm_short_v = $&v(cms)"
echo "cm_long_v = $&v(cml)"
.endc
.end
