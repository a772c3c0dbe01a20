argo_gm excess phase and output offset over the code

.include corner.spice
.include ip/argo_gm.spice

* supply and enable
Vsupply vdd 0 {vdd}
Venable pdb 0 {vdd}

* inputs at mid-rail, AC on INP
Vinp inp 0 dc {vdd/2} ac 1 sin({vdd/2} 0 10meg)
Vinn inn 0 {vdd/2}

* outputs held at mid-rail
Viop iop 0 {vdd/2}
Vion ion 0 {vdd/2}

* bias currents pulled out of the pins
Itune ibt 0 dc 1u
Ipedestal ibf 0 dc 1.5u

* temperature probe for the PTAT scaling
Btemp temp_probe 0 v=temper

Xdut vdd 0 inp inn iop ion ibt ibf pdb argo_gm

.control
* read corner
op
let probe = v(temp_probe)
let rail = v(vdd)
set temp_c = "$&probe"
set vsup = "$&rail"
destroy all
setplot const
let ptat = ($temp_c + 273.15)/300.15
let vmid = $vsup/2
echo "gm_ac.temp_c = $temp_c"

foreach code 0 8 16 24 31
  * set code currents
  let range = floor($code/8)
  let step = $code - 8*range
  let itune = 1e-6*ptat*(2.36^range)*(1 + 0.17*step)
  let ipedestal = 1.5e-6*ptat
  * the pins carry a third of I+P, as the DAC delivers it
  let pin_tune = itune/3
  let pin_pedestal = ipedestal/3
  alter itune dc = $&pin_tune
  alter ipedestal dc = $&pin_pedestal

  * read output offsets against the output quiescent current
  op
  let iq_iop = @n.xdut.xm28.nsg13_hv_pmos[ids]
  let iq_ion = @n.xdut.xm32.nsg13_hv_pmos[ids]
  let offset_iop = 100*i(viop)/iq_iop
  let offset_ion = 100*i(vion)/iq_ion
  let iq_ua = 1e6*iq_iop
  let supply_ua = -1e6*i(vsupply)
  echo "gm_ac.code{$code}.iq_ua = $&iq_ua"
  echo "gm_ac.code{$code}.supply_ua = $&supply_ua"
  echo "gm_ac.code{$code}.offset_iop_pct = $&offset_iop"
  echo "gm_ac.code{$code}.offset_ion_pct = $&offset_ion"
  destroy all

  * sweep AC, ION sign flipped so both read as lag
  ac dec 40 100k 100meg
  let gm_p = i(viop)
  let gm_n = -1*i(vion)
  let mag_p = 1e6*mag(gm_p)
  let mag_n = 1e6*mag(gm_n)
  let lag_p = -180/pi*cph(gm_p)
  let lag_n = -180/pi*cph(gm_n)
  meas ac gm_iop find mag_p at=100k
  meas ac gm_ion find mag_n at=100k
  let mismatch_pct = 100*(gm_iop - gm_ion)/gm_ion
  echo "gm_ac.code{$code}.gm_iop_us = $&gm_iop"
  echo "gm_ac.code{$code}.gm_ion_us = $&gm_ion"
  echo "gm_ac.code{$code}.iop_ion_pct = $&mismatch_pct"

  * read lag at f0 for 2.58 pF per node
  let f0 = 1e-6*gm_iop/(2*pi*2.58e-12)
  let f0_mhz = 1e-6*f0
  meas ac lag_iop find lag_p at=$&f0
  meas ac lag_ion find lag_n at=$&f0
  echo "gm_ac.code{$code}.f0_mhz = $&f0_mhz"
  echo "gm_ac.code{$code}.lag_f0_iop_deg = $&lag_iop"
  echo "gm_ac.code{$code}.lag_f0_ion_deg = $&lag_ion"

  * read lag at the fixed end-code frequencies
  if $code = 0
    meas ac lag16_iop find lag_p at=1.6meg
    meas ac lag16_ion find lag_n at=1.6meg
    meas ac lag25_iop find lag_p at=2.5meg
    meas ac lag25_ion find lag_n at=2.5meg
    echo "gm_ac.code0.lag_1m6_iop_deg = $&lag16_iop"
    echo "gm_ac.code0.lag_1m6_ion_deg = $&lag16_ion"
    echo "gm_ac.code0.lag_2m5_iop_deg = $&lag25_iop"
    echo "gm_ac.code0.lag_2m5_ion_deg = $&lag25_ion"
  end
  if $code = 31
    meas ac lag13_iop find lag_p at=13meg
    meas ac lag13_ion find lag_n at=13meg
    echo "gm_ac.code31.lag_13m_iop_deg = $&lag13_iop"
    echo "gm_ac.code31.lag_13m_ion_deg = $&lag13_ion"
  end
  destroy all
end
* measure THD of IOP at 150 mV peak
* Five whole periods after five settling periods with no window, so each harmonic sits on one bin.
set specwindow = none
foreach code 31 0
  let range = floor($code/8)
  let step = $code - 8*range
  let itune = 1e-6*ptat*(2.36^range)*(1 + 0.17*step)
  let ipedestal = 1.5e-6*ptat
  * the pins carry a third of I+P, as the DAC delivers it
  let pin_tune = itune/3
  let pin_pedestal = ipedestal/3
  alter itune dc = $&pin_tune
  alter ipedestal dc = $&pin_pedestal
  if $code = 31
    let ftone = 10e6
  else
    let ftone = 2.5e6
  end
  let period = 1/ftone
  let tstep = period/200
  let tstop = 10*period
  let tstart = 5*period
  let tone_mhz = 1e-6*ftone
  echo "gm_ac.code{$code}.tone_mhz = $&tone_mhz"
  alter @vinp[sin] = [ $&vmid 0.15 $&ftone ]
  tran $&tstep $&tstop $&tstart
  linearize i(viop)
  let iout = i(viop)
  fft iout
  let spectrum = mag(iout)
  let fundamental = spectrum[5]
  let harmonics = sqrt(spectrum[10]^2 + spectrum[15]^2 + spectrum[20]^2 + spectrum[25]^2 + spectrum[30]^2)
  let thd_pct = 100*harmonics/fundamental
  let amplitude_ua = 1e6*fundamental
  echo "gm_ac.code{$code}.iop_peak_ua = $&amplitude_ua"
  echo "gm_ac.code{$code}.thd_pct = $&thd_pct"
  destroy all
end
echo "gm_ac.done = 1"
.endc
.end
