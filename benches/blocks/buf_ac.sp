argo_buf small-signal gain and bandwidth into 1 pF

.include corner.spice
.include ip/argo_buf.spice

* supply and bias
vsup vdd 0 {vdd}
vpdb pdb 0 {vdd}
bbias ibb 0 i=5u*(temper+273.15)/300.15

* input at mid-rail and ADC load
vin in 0 {vdd/2} ac 1
xbuf vdd 0 in out ibb pdb 0 argo_buf
cload out 0 1p

.control
echo "buf_ac: operating point"
op
let idd = -i(vsup)*1e6
let shift = v(out)-v(in)
echo "buf_idd_ua = $&idd"
echo "buf_shift_v = $&shift"

echo "buf_ac: ac sweep"
ac dec 40 10k 2g
let cin = -imag(i(vin))/(2*pi*frequency)*1e15
meas ac buf_gain_10mhz find vm(out) at=10e6
meas ac buf_peak max vm(out)
meas ac buf_f3db when vdb(out)=-3
meas ac buf_cin_ff find cin at=10e6
let bw = buf_f3db/1e6
echo "buf_bw_mhz = $&bw"
.endc

.end
