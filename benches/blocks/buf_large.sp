argo_buf THD and output noise into 1 pF

.include corner.spice
.include ip/argo_buf.spice

* supply and bias
vsup vdd 0 {vdd}
vpdb pdb 0 {vdd}
bbias ibb 0 i=5u*(temper+273.15)/300.15

* 10 MHz at the swing budget of node B, 190 mV peak
vin in 0 dc {vdd/2} ac 1 sin({vdd/2} 0.19 10meg)
xbuf vdd 0 in out ibb pdb 0 argo_buf
cload out 0 1p

.options method=gear reltol=1e-4

.control
echo "buf_large: transient"
tran 0.5n 2u
wrdata buf_tran.dat v(out)

echo "buf_large: noise"
noise v(out) vin dec 50 0.9meg 25meg
setplot noise1
wrdata buf_noise.dat onoise_spectrum
.endc

.end
