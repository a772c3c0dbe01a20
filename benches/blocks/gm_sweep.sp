argo_gm and argo_leak block sweep over the 32 code currents

.include corner.spice
.include ip/argo_gm.spice
.include ip/argo_leak.spice

* supply and enable
Vsupply vdd 0 {vdd}
Venable pdb 0 {vdd}

* inputs and outputs held at mid-rail
Vinp inp 0 dc {vdd/2} ac 0
Vinn inn 0 {vdd/2}
Viop iop 0 dc {vdd/2} ac 0
Vion ion 0 {vdd/2}

* bias currents pulled out of the pins, set per code below
Itune ibt 0 dc 1u
Ipedestal ibf 0 dc 1.5u

* temperature probe for the PTAT scaling
Btemp temp_probe 0 v=temper

Xdut vdd 0 inp inn iop ion ibt ibf pdb argo_gm

* leak cell on its own supply, output held at mid-rail
Vleak_supply vdd_leak 0 {vdd}
Vleak_inp leak_inp 0 {vdd/2}
Vleak_out leak_out 0 {vdd/2}
Ileak leak_ib 0 dc 0.25u
Xleak vdd_leak 0 leak_inp leak_out leak_out leak_ib pdb argo_leak

.control
set nmos = ( xm8 xm9 xm11 xm12 xm14 xm15 xm17 xm23 xm24 xm25 xm26 xm29 xm30 xm33 xm34 xm36 xm37 )
set pmos = ( xm1 xm3 xm4 xm5 xm6 xm7 xm10 xm13 xm16 xm18 xm19 xm20 xm21 xm22 xm27 xm28 xm31 xm32 xm35 xm38 )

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
let low = vmid - 0.19
let high = vmid + 0.19
echo "gm_corner temp=$temp_c vdd=$vsup"

* save only what the sweep reads
save i(viop) i(vion) i(vsupply) i(vinp) i(vleak_out) i(vleak_supply)
foreach d $nmos
  save @n.xdut.{$d}.nsg13_hv_nmos[vds] @n.xdut.{$d}.nsg13_hv_nmos[vdss]
end
foreach d $pmos
  save @n.xdut.{$d}.nsg13_hv_pmos[vds] @n.xdut.{$d}.nsg13_hv_pmos[vdss]
end

set down_nodes = ( inp_up inn_up inp_dn inn_dn col_p col_n src_a src_b top_a top_b top_a_c top_b_c bottom_a bottom_b bottom_a_c bottom_b_c iop_p iop_n ion_p ion_n bias_n casc_p casc_n )
foreach node $down_nodes
  save v(xdut.$node)
end
save v(xleak.tail) v(xleak.mirror)

let code = 0
while code < 32
  * set code currents
  let range = floor(code/8)
  let step = code - 8*range
  let itune = 1e-6*ptat*(2.36^range)*(1 + 0.17*step)
  let ipedestal = 1.5e-6*ptat
  * the pins carry a third of I+P, as the DAC delivers it
  let pin_tune = itune/3
  let pin_pedestal = ipedestal/3
  let ibias = itune + ipedestal
  alter itune dc = $&pin_tune
  alter ipedestal dc = $&pin_pedestal
  alter vinp dc = $&vmid

  * solve the operating point at zero input
  op
  let supply = -i(vsupply)
  let gmid_na = @n.xdut.xm15.nsg13_hv_nmos[gm]/@n.xdut.xm15.nsg13_hv_nmos[ids]
  let gmid_pa = @n.xdut.xm16.nsg13_hv_pmos[gm]/@n.xdut.xm16.nsg13_hv_pmos[ids]
  let gmid_nb = @n.xdut.xm17.nsg13_hv_nmos[gm]/@n.xdut.xm17.nsg13_hv_nmos[ids]
  let gmid_pb = @n.xdut.xm18.nsg13_hv_pmos[gm]/@n.xdut.xm18.nsg13_hv_pmos[ids]
  let iq = @n.xdut.xm15.nsg13_hv_nmos[ids]
  set point = "supply=$&supply iq=$&iq gmid_na=$&gmid_na gmid_pa=$&gmid_pa gmid_nb=$&gmid_nb gmid_pb=$&gmid_pb"
  foreach d $nmos
    let gmid = @n.xdut.{$d}.nsg13_hv_nmos[gm]/@n.xdut.{$d}.nsg13_hv_nmos[ids]
    echo "gm_gmid code=$&code device=$d gmid=$&gmid"
  end
  foreach d $pmos
    let gmid = @n.xdut.{$d}.nsg13_hv_pmos[gm]/@n.xdut.{$d}.nsg13_hv_pmos[ids]
    echo "gm_gmid code=$&code device=$d gmid=$&gmid"
  end

  * sweep INP over the swing, INN stays at mid-rail
  dc vinp $&low $&high 0.01
  let slope_p = deriv(i(viop))
  let slope_n = deriv(i(vion))
  let gm = slope_p[19]
  let gm_ion = slope_n[19]
  echo "gm_code code=$&code ibias=$&ibias gm=$&gm gm_ion=$&gm_ion $point"

  * find the least saturation margin of each device over the sweep
  let least = 10
  set worst = none
  foreach d $nmos
    let margin = vecmin(@n.xdut.{$d}.nsg13_hv_nmos[vds] - @n.xdut.{$d}.nsg13_hv_nmos[vdss])
    echo "gm_device code=$&code device=$d margin=$&margin"
    if margin < least
      let least = margin
      set worst = $d
    end
  end
  foreach d $pmos
    let margin = vecmin(@n.xdut.{$d}.nsg13_hv_pmos[vds] - @n.xdut.{$d}.nsg13_hv_pmos[vdss])
    echo "gm_device code=$&code device=$d margin=$&margin"
    if margin < least
      let least = margin
      set worst = $d
    end
  end
  echo "gm_margin code=$&code least=$&least worst=$worst"

  destroy all
  let code = code + 1
end

* measure small-signal figures at the end codes
foreach code 0 31
  let range = floor($code/8)
  let step = $code - 8*range
  let itune = 1e-6*ptat*(2.36^range)*(1 + 0.17*step)
  let ipedestal = 1.5e-6*ptat
  * the pins carry a third of I+P, as the DAC delivers it
  let pin_tune = itune/3
  let pin_pedestal = ipedestal/3
  alter itune dc = $&pin_tune
  alter ipedestal dc = $&pin_pedestal
  alter vinp dc = $&vmid
  alter vinp acmag = 1
  alter viop acmag = 0
  ac dec 20 1meg 1g
  let cin_ac = imag(-i(vinp))/(2*pi*frequency)
  meas ac phase10 find vp(viop#branch) at=10meg
  meas ac cin10 find cin_ac at=10meg
  meas ac f45 when vp(viop#branch)=-0.7854 fall=1
  let phase10_deg = phase10*180/pi
  echo "gm_ac code=$code phase10_deg=$&phase10_deg f45=$&f45 cin=$&cin10"
  destroy all
  alter vinp acmag = 0
  alter viop acmag = 1

  * measure the output admittance of IOP
  ac dec 10 1k 10meg
  let yout = -i(viop)
  let gout_ac = real(yout)
  let cout_ac = imag(yout)/(2*pi*frequency)
  meas ac gout find gout_ac at=1k
  meas ac cout find cout_ac at=10meg
  echo "gm_out code=$code gout=$&gout cout=$&cout"
  destroy all

  * measure the leak Gm at a tenth of the cell bias
  let ileak = (itune + ipedestal)/10
  alter ileak dc = $&ileak
  let leak_low = vmid - 0.005
  let leak_high = vmid + 0.005
  dc vleak_inp $&leak_low $&leak_high 0.005
  let leak_slope = deriv(i(vleak_out))
  let gm_leak = leak_slope[1]
  echo "gm_leak code=$code ib=$&ileak gm=$&gm_leak"
  destroy all
  alter vleak_inp dc = $&vmid
end
alter viop acmag = 0

* measure the power-down current with the bias sinks stopped, as the DAC stops them
alter venable dc = 0
alter itune dc = 0
alter ipedestal dc = 0
alter ileak dc = 0
op
let idown = -i(vsupply)
let idown_leak = -i(vleak_supply)
echo "gm_down supply=$&idown leak=$&idown_leak"

* list the internal nodes in power-down, none may sit below VSS or above VDD
foreach node $down_nodes
  let vnode = v(xdut.$node)
  echo "gm_node node=$node v=$&vnode"
end
foreach node tail mirror
  let vnode = v(xleak.$node)
  echo "gm_node node=leak_$node v=$&vnode"
end
echo "gm_done"
.endc
.end
