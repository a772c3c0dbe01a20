* argo_buf flipped voltage follower loop gain

* supply, enable and bias sink
Vstab_buf_sup stab_buf_vdd 0 {vdd}
Vstab_buf_pdb stab_buf_pdb 0 {vdd}
Bstab_buf_ibb stab_buf_ibb 0 i=5u*(temper+273.15)/300.15

* buffer at mid-rail into the ADC load
Vstab_buf_in stab_buf_in 0 {vdd/2}
Xstab_buf stab_buf_vdd 0 stab_buf_in stab_buf_out stab_buf_ibb stab_buf_pdb 0 argo_buf
Cstab_buf_load stab_buf_out 0 1p

* test current into OUT
Istab_buf_test 0 stab_buf_out dc 0 ac 1

.control
echo "stab_buf: shunt device return ratio"
op

* The loop closes through the shunt gate inside the cell, which no bench source can open. The return ratio of
* the shunt transconductance gm is taken instead: T = gm Z/(1 - gm Z), with Z = V(XG)/I(test into OUT).
let stab_buf_gm = @n.xstab_buf.xmsh.nsg13_hv_pmos[gm]
echo "stab_buf: shunt gm $&stab_buf_gm S"
set stab_buf_g = "$&stab_buf_gm"
ac dec 50 1k 10g
let stab_buf_z = v(xstab_buf.xg)
let stab_buf_t = $stab_buf_g*stab_buf_z/(1-$stab_buf_g*stab_buf_z)

* write the loop gain for the margin
wrdata stab_buf.dat stab_buf_t
.endc
