# Argo-bandpass

Argo-bandpass is a tunable continuous-time bandpass hard macro for the receive channel of a
wearable ultrasound patch, on IHP SG13G2 with sg13_hv MOS devices only. It sits between the
channel's preamplifier and its ADC, runs from 2.7 to 3.3 V over -40 to 85 C, and its centre
frequency is set from 3 to 10 MHz by a 5-bit tune code. Between pulse-echo frames it powers down
and holds its nodes at mid-rail.

The filter is a resistorless Gm-C biquad after the resistorless dual-mode multifunction filter
(Mongkolwai and Tangsrirat, "Electronically Controllable Resistorless Dual-Mode Multifunction
Filter", sections II and III). Two class-AB floating-current-source transconductors and three
cap_cmim capacitors give BP at node B, with HP (node A) and LP (node C) brought out as test taps.
A current DAC sets the transconductance, so the centre frequency follows the code.

```
                 C1                gm1 IOP                gm2 IOP
 VIN ---||------- A (HP) --> gm1 --------> B ------> gm2 --------> C (LP) --- leak to VCM
                  ^   ^                    |  |                    |
                  |   +--- gm1 ION --------+  C2     Cff (A to B)  C3
                  +------- gm2 ION -----------+
                                           B --> argo_buf (PMOS FVF) --> BP (1 pF ADC)

 IREF --> argo_dac --> tuned and pedestal bias of gm1, gm2, leak, reference and buffer
 T4..T0, PD --> argo_ctrl --> range and step selects, PD and PDB
 argo_vref: 6.8 Mohm rhigh divider (VMID, always on) and OTA follower (VCM)
 argo_hold: ties VCM to VMID and A, B, C to VCM in power-down, releasing A, B, C late at wake
```

## Results

Every figure in the first table comes from `signoff run signoff/argo.toml` in the run of `.ci/run`
on a clean clone of commit 1e6c050 (25.3 minutes on 8 cores, with an empty home), on the
whole filter with the hand-drawn argo_core extracted (Magic, C only, with its n-well junctions
added by layout/wells.py) and the other blocks as schematics with estimated wire loads. The
model rows compare the Verilog-A model, characterised on the extracted core at the same corner,
with the extracted core. The verdict is SIGNOFF OPEN: thd and q_ends_3sigma are missed and stand
in `signoff/pending` with their reasons. In the same run `signoff run signoff/core.toml` gave
SIGNOFF PASS: DRC clean, LVS matched, core_q 0.957 to 1.092 at codes 0 and 31 at tt, ss_cold and
ff_cold, and all three planted faults caught.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | State |
|---|---|---|---|---|---|---|---|
| tune_3mhz, error of the code nearest 3 MHz (%) | at most 4.5 | 1.19 | 0.29 | 1.47 | 0.77 | 0.53 | met |
| tune_10mhz, error of the code nearest 10 MHz (%) | at most 4.5 | 1.11 | 0.90 | 1.70 | 3.36 | 2.12 | met |
| tune_step, largest adjacent-code step (%) | at most 10 | 9.83 | 9.46 | 9.93 | 9.94 | 9.74 | met |
| q_ends, Q at codes 0 and 31, 10 samples each | 0.85 to 1.15 | 0.915 to 1.069 | 0.926 to 1.049 | 0.872 to 1.055 | 0.896 to 1.101 | 0.955 to 1.099 | met |
| q_ends_3sigma, code 0, mean +-3 sigma of 30 samples | 0.85 to 1.15 | 0.833 to 1.129 | 0.863 to 1.098 | 0.777 to 1.130 | 0.786 to 1.178 | 0.879 to 1.147 | missed at three corners |
| q_ends_3sigma, code 31, mean +-3 sigma of 30 samples | 0.85 to 1.15 | 0.937 to 1.078 | 0.938 to 1.041 | 0.903 to 1.060 | 0.939 to 1.131 | 0.988 to 1.121 | met |
| thd, 150 mV peak at the 10 MHz code (%) | at most 1 | 0.91 | 0.87 | 1.05 | 1.30 | 0.86 | missed at two corners |
| thd_250mv, stretch, 250 mV peak (%) | at most 1 | 1.54 | | | | | not judged (stretch) |
| noise_3mhz, noise_10mhz (uV rms) | at most 300 | 223, 252 | 243, 270 | 186, 211 | 197, 226 | 260, 293 | met |
| startup, code 0 (us) | at most 1 | 0.53 | 0.46 | 0.65 | 0.64 | 0.45 | met |
| wake, code 0 (us) | at most 2 | | | 1.07 | | | met |
| wake_supply_on, code 0 (us) | at most 2 | | | 1.42 | | | met |
| main_typ, main_corners, BP gain at f0, code 16 (dB) | -1 to 1, -1.5 to 1 | -0.61 | -0.71 | -0.90 | -0.52 | -0.32 | met |
| stab_ref, stab_buf (deg) | at least 60, 45 | 89.5, 55.3 | 89.5, 57.4 | 89.5, 58.4 | 89.3, 53.6 | 89.4, 52.5 | met |
| power, code 31 (mW) | at most 1.6 | 1.48 | | | | | met |
| pd_total, pd_divider (uA) | at most 2, 1 | | | | | 1.19, 0.76 | met |
| model_f0, model against transistors at codes 0, 16, 31 (%) | at most 3 | 0.81 | 0.56 | 0.71 | 1.03 | 1.16 | met |
| model_q, the model's largest \|Q - 1\| over 32 codes (%) | at most 15 | 8.7 | 5.6 | 4.4 | 12.6 | 14.8 | met |

f0 at the end codes in the same run (tune bench, MHz):

| Code | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | 2.09 | 1.85 | 1.62 | 2.34 | 2.57 |
| 31 | 12.32 | 10.35 | 9.83 | 14.10 | 14.79 |

The Q spread at code 0 comes from the Gm cells' mirrors and pair loops, which run in weak
inversion there. gm1 therefore has a cell of its own, argo_gm1, whose damping output's mirrors
have four times the area of argo_gm's (doc/blocks/argo_gm.rst). The 30-sample row is still missed
at tt, ss_cold and ff_cold, and doc/failures.rst records the three attempts on it.

On the schematic (`signoff sim signoff/argo.toml q --samples 0 --at code=0,31 --schematic`, no
drawn wiring and no wells) the same design reads Q 0.04 to 0.08 lower and f0 2.7 to 4.1 % higher
at the end codes than on the extracted core; the design is set for the extracted core, which the
sign-off judges.

The drawn core, from `signoff run signoff/core.toml` in the same run (doc/layout.rst gives the
floorplan, matching and rail drop):

| Cell | Area (um2) | Wiring (fF) |
|---|---|---|
| argo_core | 50,154 | 4,728 with its wells |
| argo_dac | 14,793 | 1,731 |
| argo_gm1 (gm1) | 6,206 | 480 |
| argo_gm (gm2) | 5,965 | 454 |
| argo_leak | 1,161 | 51 |

![Drawn core](doc/img/layout_core.png)

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins, operating conditions and
power-down rules. Its result tables and plots are generated by `make datasheet` from the sign-off
runs of that `.ci/run` and the model records of `make model-records` on the same design.

The node shunts of 1e10 ohm that the configuration needs for its operating points draw current
from the supply in every run. In power-down, where the filter itself draws little, they account
for about 0.4 uA of pd_total, so the true power-down current is lower than the row shows. The
wake bench moves VMID by 1.21 mV at power-down entry and 1.60 mV at wake at ss_cold. LP sits
within -70 to +66 mV of VCM over the 100 fixed mismatch samples of the q bench in the same run.

Run times on this machine (8 cores): `.ci/run` on a clean clone, 25.3 minutes, of which the
sign-off of both configurations takes almost all and the 300 mismatch runs of q_ends_3sigma
about a third of its 178 CPU-minutes; `make main` on a fresh clone with an empty home, 7.6 minutes. The operating point
of the whole filter still steps gmin at every code, which keeps `make main` above the plan's 3
minutes and the sign-off above its 20 (signoff/pending).

![Tuning curve at tt](doc/img/tune_tt.png)

![BP response at tt](doc/img/response_tt.png)

The two plots come from `make main` (`signoff sim signoff/argo.toml tune --corner tt`, whole
filter with the extracted core, at the final design). Far above the band the BP response levels
off at -17 to -20 dB instead of falling further, because the feed-forward capacitor couples A to B;
the datasheet gives that floor at each corner.

## Getting started

You need ngspice, OpenVAF, KLayout with its Python module (`$PYTHON_EXE`), Magic, Netgen, the IHP SG13G2
PDK in `$PDK_ROOT/ihp-sg13g2` with its compiled OSDI models, Python 3.11 with venv, GNU make, and
`signoff`. Two commands set everything up on a fresh machine:

```
make main    # drawn core, then the tuning curve and BP response at typical, plots in doc/img
make test    # tests, drawn core, then the sign-off of every configuration
```

Both create the Python environment in `.venv` from `requirements.txt` (numpy, scipy, pytest,
matplotlib, klayout) on first use. CI runs `.ci/run`, which installs what is missing and calls `make test`
with an empty home folder.

## Sign-off

The project needs `signoff`, the sign-off tool of this machine, and judges every limit with it.
Only SIGNOFF PASS is signed off. While any item stands in `signoff/pending` the verdict is
SIGNOFF OPEN, and no release is cut.

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/argo.toml | models | every row of the specification on the whole filter at the five corners and the mismatch samples, with argo_core as its extracted layout (C only) and the other blocks as schematics with estimated wire loads; it includes signoff/argo.limits.toml, an equal copy of the locked file, and adds the rows q_ends_3sigma, wake_supply_on and model_q |
| signoff/core.toml | analog | DRC, LVS and C-only extraction of argo_core, argo_dac, argo_gm1, argo_gm and argo_leak, and row core_q on the extracted core at tt, ss_cold and ff_cold; it includes signoff/core.limits.toml and lists the planted faults |

`make test` runs signoff/core.toml on two cores beside signoff/argo.toml, because the filter's
run leaves cores idle while its longest benches finish, and prints the core run's log after the
filter's.

The model bench in signoff/argo.toml characterises the extracted core at codes 0, 16 and 31 at
each corner, compiles model/argo_core.va with OpenVAF into its run folder and compares the
model's f0 with the transistors' (row model_f0). It also holds the model's Q over all 32 codes
within 15 % of 1 (row model_q, the project's own). doc/model.rst describes the model and its
figures.

Three planted faults, each a patch in tests/faults that the sign-off applies to a copy of the
project, must be caught by signoff/core.toml: gm1's damping output mirror with one finger too few
(core_q), C2 built from two units too few (core_q) and the line of the capacitor array's script
that joins Cff's bottom plates to A left out (LVS). doc/faults.rst lists them with the runs that
caught them. The macro contains no logic, because the decoder is static HV CMOS at transistor
level and the kit's standard cells are LV devices. The logic fault, the Icarus testbench and the
OpenROAD flow therefore do not apply.

`make layout` draws the core into build/gds from the hand-placement scripts in layout/ before
either runs (doc/layout.rst).
`make wells` then extracts it with Magic (layout/magic.toml) and adds each n-well's junction
capacitance to VSS from its drawn area and perimeter (layout/wells.py), because Magic's
extraction for this kit gives none. Both configurations simulate that netlist,
build/wells/argo_core.spice, through the sign-off's `extracted` key. The sign-off's DRC runs the
kit's deck with its LU.b and wide-metal rules, so the project keeps no rule check of its own.

## Block benches

These runs sit outside CI. Each was run once, and its results are recorded in the block's
document, which says where a later change of the block has not been rerun. The block benches
simulate the schematic; the crossings simulate the whole filter with the extracted core, and the
model records come from the model characterised on the extracted core.

| Target | Run | Recorded in |
|---|---|---|
| `make gm-sweep` | DC sweep of one Gm cell (argo_gm, or argo_gm1 with CELL=argo_gm1) over the 32 code currents at five corners, gm/ID and saturation margins at VCM +-190 mV, 10-sample Gm spread at code 0 | doc/blocks/argo_gm.rst |
| `make gm-ac` | AC of one Gm cell (CELL= as above), excess phase at f0, output offset and output-current THD at five corners | doc/blocks/argo_gm.rst |
| `make buf-ac` | AC of argo_buf alone into 1 pF at five corners | doc/blocks/argo_buf.rst |
| `make dac-law` | DAC law, IBT2/IBT1 ratio, compliance and power-down at tt (other corners by `meas.blockrun`) | doc/blocks/argo_dac.rst |
| `make noise-breakdown` | .noise of the whole filter at one corner and code (CORNER=, CODE=), each device group's share of the 1 to 20 MHz BP noise | doc/blocks/argo_gm.rst |
| `make vref-ramp` | VMID settling after supply-on with PD high, tt and ss_cold | doc/blocks/argo_vref.rst |
| `make crossings` | tune, func, start, wake and q at the ten crossings of benches/crossings.toml, constant IREF among them | doc/crossings.rst |
| `make model-records` | the Verilog-A model's tuning curve and Q over all 32 codes at the five corners, BP, HP and LP responses and THD against level at tt | build/model/records, doc/model.rst |
| `make datasheet` | the datasheet's tables and plots from the sign-off runs in build/signoff and the model records | doc/datasheet.rst |

## Pins

| Pin | Use |
|---|---|
| VDD, VSS | supply, 2.7 to 3.3 V |
| VIN | preamplifier output, any DC (C1 blocks it) |
| BP | buffered BP output near VCM + 0.8 V, for a 1 pF ADC load |
| HP, LP | unbuffered test taps, at most 50 fF of probe load |
| IREF | exactly 10 uA x T/300.15 K (10 uA at 27 C, proportional to absolute temperature), sourced into the pin; every tune row is measured with IREF exact, and IREF 4 % low is the most that the 10 MHz window at ss_cold takes (doc/datasheet.rst) |
| T4..T0 | tune code, static CMOS, changed only in power-down |
| PD | high for power-down, static CMOS |

## Tuning

The DAC current is I(code) = I0 2.36^r (1 + 0.17 k) with r = T4T3 and k = T2T1T0, from 1.0 to
28.8 uA at 27 C. The first Gm cell also carries a fixed pedestal of 1.5 uA, so its bias runs from
2.5 to 30.3 uA and the range-start steps stay under 10 % in f0. The second cell runs at 0.78
of that bias, and its feedback output (ION) copies the pair current at 1.28 rather than 4/3,
which sets Q without changing the BP gain. gm1's IOP copies at 1.39 against its ION's 4/3. The tune bench finds the code nearest
3 MHz and nearest 10 MHz at each corner, and every code between them is usable.

## Power-down and supply-on

Power-down is entered in two steps. When PD rises, the buffer turns off and A, B and C are tied
to VCM while the reference's OTA still drives it. About 1 us later (0.65 us at ff_hot, 1.7 us
at ss_cold) the bias is removed and VCM is tied to VMID. The bias removal dumps about 80 fC at
2.7 V and 110 fC at 3.3 V onto VCM, and a 36 fF capacitor from PD to VCM in argo_hold (XCPV)
returns a charge that grows with VDD in the same way. At wake the bias returns at once, and
A, B and C are released 0.25 to 0.52 us after PD falls. BP is pulled to VDD while PD is high.
These timings and charges come from the wake and start benches on the first drawn core (run of
fc86d85 and `make crossings`) and were not rerun; on the current core the wake bench reads
VMID 1.21 mV at entry and 1.60 mV at wake at ss_cold (`signoff run signoff/argo.toml`,
extracted core).

| Rule | Value |
|---|---|
| least PD-high time in a frame | 20 us |
| least PD-high time after VDD has reached 2.7 V | 500 us |
| tune code changes | only while PD is high |

The divider charges the tap and the held nodes with a time constant near 60 us at wcs and -40 C.
VMID is within 1 mV of its final value 296 us (tt) and 458 us (ss_cold) after VDD is valid
(`make vref-ramp`, schematic). The supply-on bench (ramp) releases PD exactly 500 us after VDD is
valid and holds the wake to the same 2 us as a frame wake (row wake_supply_on).

## Repository

| Path | Contents |
|---|---|
| ip/ | one SPICE subcircuit per block, with the top argo_bandpass |
| benches/ | sign-off benches (plain ngspice decks and command benches), the channel fixture and the crossing configuration |
| benches/blocks/ | block benches, run by make targets outside CI |
| meas/ | measurements (numpy, scipy) used by the benches |
| tests/ | tests of the measurements, with their inputs in tests/cases/ |
| signoff/ | sign-off configurations (argo.toml for the whole filter, core.toml for the drawn core), locked limits and the pending list |
| layout/ | the KLayout scripts that draw argo_core by hand (Gm cell and leak, DAC, capacitor array, core assembly) and the script that adds its n-well junctions to Magic's netlist |
| model/ | the Verilog-A model of argo_core |
| tests/faults/ | the planted faults, as patches |
| doc/ | block documents, design review, design failures and plots |
