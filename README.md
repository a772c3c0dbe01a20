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

Every figure below comes from `signoff run signoff/argo.toml`, the sign-off run that `make test`
ends with, on the schematic netlists with estimated wire loads (nothing is drawn yet). The verdict
is SIGNOFF OPEN: every row that is missed stands in `signoff/pending` with its reason.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | State |
|---|---|---|---|---|---|---|---|
| tune_3mhz, error of the code nearest 3 MHz (%) | at most 4.5 | 1.55 | 0.34 | 0.38 | 1.37 | 1.73 | met |
| tune_10mhz, error of the code nearest 10 MHz (%) | at most 4.5 | 1.50 | 1.83 | 0.29 | 1.65 | 3.39 | met |
| tune_step, largest adjacent-code step (%) | at most 10 | 9.58 | 9.20 | 9.72 | 9.69 | 9.01 | met |
| q_ends, Q at codes 0 and 31, 10 samples each | 0.85 to 1.15 | 0.90 to 1.16 | 0.92 to 1.11 | 0.85 to 1.17 | 0.88 to 1.22 | 0.95 to 1.16 | missed, 4 of 100 |
| thd, 150 mV peak at the 10 MHz code (%) | at most 1 | 0.62 | 0.78 | 0.71 | 0.87 | 0.64 | met |
| thd_250mv, stretch, 250 mV peak (%) | at most 1 | 1.03 | | | | | missed (stretch) |
| noise_3mhz, 1 to 20 MHz (uV rms) | at most 300 | 286 | 302 | 237 | 262 | 334 | missed |
| noise_10mhz, 1 to 20 MHz (uV rms) | at most 300 | 320 | 338 | 268 | 293 | 369 | missed |
| wake, code 0 (us) | at most 2 | | | 1.07 | | | met |
| power, code 31 (mW) | at most 1.6 | 1.44 | | | | | met |
| pd_total, power-down current (uA) | at most 2 | | | | | 0.75 | met |
| pd_divider, divider current (uA) | at most 1 | | | | | 0.74 | met |
| main_typ, BP gain at f0, code 16 (dB) | -1 to 1 | -0.56 | | | | | met |
| main_corners, the same at every corner (dB) | -1.5 to 1 | -0.56 | -0.69 | -0.76 | -0.41 | -0.36 | met |
| stab_ref, OTA follower phase margin (deg) | at least 60 | 89.5 | 89.6 | 89.5 | 89.4 | 89.4 | met |
| stab_buf, buffer phase margin with 1 pF (deg) | at least 45 | 59.4 | 62.7 | 62.9 | 57.2 | 56.1 | met |
| startup, supply current within 5 %, code 0 (us) | at most 1 | 0.78 | 0.94 | 1.22 | 1.19 | 0.51 | missed |
| model_f0, model against transistors (%) | at most 3 | | | | | | not built |
| wake_supply_on, wake 400 us after supply-on (us) | at most 2 | | | 1.42 | | | met |

The mean Q of the ten samples lies between 0.99 and 1.04 at both end codes at every corner.
The spread at code 0 (sigma 6 to 10 %) comes from the Gm cells' mismatch in moderate inversion. The tuning curve and the BP response at typical are in doc/img (from `make main`,
schematic):

![Tuning curve at tt](doc/img/tune_tt.png)

![BP response at tt](doc/img/response_tt.png)

Far above the band the BP response levels off near -18 dB instead of falling further, because
the feed-forward capacitor that trims the Gm cells' excess phase couples A to B. The
specification sets no stopband figure, but you should expect no more than about 18 dB of
rejection at ten times f0 from this schematic.

## Getting started

You need ngspice, KLayout with its Python module (`$PYTHON_EXE`), Magic, Netgen, the IHP SG13G2
PDK in `$PDK_ROOT/ihp-sg13g2` with its compiled OSDI models, Python 3.11 with venv, GNU make, and
`signoff`. Two commands set everything up on a fresh machine:

```
make main    # drawn core, then the tuning curve and BP response at typical, plots in doc/img
make test    # tests, drawn core and its own rule check, then the sign-off of every configuration
```

Both create the Python environment in `.venv` from `requirements.txt` (numpy, scipy, pytest,
matplotlib) on first use. CI runs `.ci/run`, which installs what is missing and calls `make test`
with an empty home folder.

## Sign-off

The project needs `signoff`, the sign-off tool of this machine, and judges every limit with it.
Only SIGNOFF PASS is signed off. While any item stands in `signoff/pending` the verdict is
SIGNOFF OPEN, and no release is cut.

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/argo.toml | models | every row of the specification on the whole filter at the five corners and the mismatch samples, with argo_core as its extracted layout (C only) and the other blocks as schematics with estimated wire loads; it includes signoff/argo.limits.toml, an equal copy of the locked file, and adds the row wake_supply_on |
| signoff/core.toml | analog | DRC, LVS and C-only extraction of argo_core, argo_dac, argo_gm and argo_leak, and row core_q on the extracted core at tt, ss_cold and ff_cold; it includes signoff/core.limits.toml |

`make layout` draws the core into build/gds from layout/argo_core.py before either runs.
`make rules` measures two of the kit's rules on that GDS with the project's own script: every
part of an N+ area outside an n-well within 20 um of a substrate tie (LU.b), and the spacing
beside wide Metal1 to Metal5 and TopMetal2 lines.

## Block benches

These runs sit outside CI. Each was run once, and its results are recorded in the block's
document, which says where a later change of the block has not been rerun. The block benches
simulate the schematic; the crossings simulate the whole filter with the extracted core.

| Target | Run | Recorded in |
|---|---|---|
| `make gm-sweep` | DC sweep of one Gm cell over the 32 code currents at five corners, gm/ID and saturation margins at VCM +-190 mV, 10-sample Gm spread at code 0 | doc/blocks/argo_gm.rst |
| `make gm-ac` | AC of one Gm cell, excess phase at f0, output offset and output-current THD at five corners | doc/blocks/argo_gm.rst |
| `make buf-ac` | AC of argo_buf alone into 1 pF at five corners | doc/blocks/argo_buf.rst |
| `make dac-law` | DAC law, IBT2/IBT1 ratio, compliance and power-down at tt (other corners by `meas.blockrun`) | doc/blocks/argo_dac.rst |
| `make noise-breakdown` | .noise of the whole filter at one corner and code (CORNER=, CODE=), each device group's share of the 1 to 20 MHz BP noise | doc/blocks/argo_gm.rst |
| `make vref-ramp` | VMID settling after supply-on with PD high, tt and ss_cold | doc/blocks/argo_vref.rst |
| `make crossings` | tune, func, start, wake and q at the ten crossings of benches/crossings.toml, constant IREF among them | doc/crossings.rst |

## Pins

| Pin | Use |
|---|---|
| VDD, VSS | supply, 2.7 to 3.3 V |
| VIN | preamplifier output, any DC (C1 blocks it) |
| BP | buffered BP output near VCM + 0.8 V, for a 1 pF ADC load |
| HP, LP | unbuffered test taps, at most 50 fF of probe load |
| IREF | 10 uA at 27 C, proportional to absolute temperature, sourced into the pin |
| T4..T0 | tune code, static CMOS, changed only in power-down |
| PD | high for power-down, static CMOS |

## Tuning

The DAC current is I(code) = I0 2.36^r (1 + 0.17 k) with r = T4T3 and k = T2T1T0, from 1.0 to
28.8 uA at 27 C. The first Gm cell also carries a fixed pedestal of 1.5 uA, so its bias runs from
2.5 to 30.3 uA and the range-start steps stay under 10 % in f0. The second cell runs at about
0.53 of that bias, which sets Q on the extracted core without changing the BP gain. The tune bench finds the code nearest
3 MHz and nearest 10 MHz at each corner, and every code between them is usable.

## Power-down and supply-on

Power-down is entered in two steps. When PD rises, the buffer turns off and A, B and C are tied
to VCM while the reference's OTA still drives it. About 1 us later (0.65 us at ff_hot, 1.7 us
at ss_cold) the bias is removed and VCM is tied to VMID. At wake the bias returns at once, and
A, B and C are released 0.25 to 0.52 us after PD falls. BP goes to VDD while PD is high.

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
| layout/ | the KLayout script that draws argo_core, and the own LU.b and wide-metal spacing check |
| doc/ | block documents, design review, design failures and plots |
