# EtaClampFrontend datasheet

EtaClampFrontend receives 40 MHz echoes from a polymer transducer that is also fired by a
100 V pulser. An active limiter holds the LNA input near the rails during the pulse, a
self-biased inverter charge amplifier takes the echo charge, and a complementary source
follower drives 50 ohm coax through a 50 ohm source impedance. A constant-gm bias feeds the
follower, and three standard cells turn the enable pin into switch controls and a ready
flag. The LNA and the limiter form the drawn core, `etaclamp_core`.

Unless a figure says otherwise, it comes from `signoff run signoff/etaclamp.toml` in CI on
2026-12-21 (the run named in the README), with the core extracted from its layout and the
follower, bias and control logic as schematics of kit devices and cells. Each figure says
whether it comes from the extracted core, the schematics, the model or the logic's own
benches.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `in` | analog | LNA input, to the pad and the off-die 3.45 pF coupling capacitor |
| `out` | analog | 50 ohm back-terminated output, AC coupled to the coax off die |
| `en` | input | enable, 1.8 V CMOS, high to operate |
| `ready` | output | high while enabled once the bias is up |
| `vdd`, `vss` | supply | 1.62 to 1.98 V, ground |

## Operating conditions

| Item | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | 0 to 85 C |
| Transducer | echo EMF behind 2.2 pF, 30 kohm across |
| Pulser | one 40 MHz cycle of 100 V peak to peak from 10 ohm, through an antiparallel pair of small-signal switching diodes (0.87 pF each) |
| Coupling capacitor | 3.45 pF off die, 15% of it from the pad side to ground |
| Load | 50 ohm behind 1 nF |

## Power-up and enable

The macro may be powered with `en` low or high. With `en` low the bias is off, the follower
is off, the LNA's inverter is parked at its own trip point by a weak keeper, and the limiter
stays armed, so a pulse that arrives while the macro is disabled is still clamped. The
macro then draws 9.1 to 17.3 uA at 85 C (`powerdown`, extracted core), most of it through the
limiter's two replica rests. The sequence from enable to a settled gain is:

| Step | What happens | Time after `en` rises |
|---|---|---|
| `en` rises | `en_i` and `en_n` switch the bias, LNA and follower on | under 3 ns (logic timing budget) |
| Bias starts | the start-up branch kicks the reference, which turns itself off | |
| `ready` rises | `ready_b` rises once the reference passes half its current, and `ready = en & ready_b` | 43 ns (ff) to 87 ns (ss) |
| Gain settled | the 40 MHz gain is within 1 dB of its final value | 125 ns (ff) to 256 ns (fs) |
| `en` falls | `ready` falls with `en`, every block parks | |

The times are from the `wake` bench (extracted core), which enables the macro at 200 ns with
a 1 mV, 40 MHz tone on the EMF. A pulse may be fired once the gain has settled. A pulse fired
earlier is still clamped, but the echo gain is then that of a waking amplifier.

![Wake after enable at tt](plots/wake_tt.png)

## Blocks

| Block | Contents |
|---|---|
| `etaclamp_lna` | low-Vt inverter (NMOS 120/0.5 um, PMOS 180/0.5 um) between standard-Vt header and footer switches, with parking switches on the inverter sources while disabled, `Rf` 130 kohm of `res_high_po`, `Cf` 53 fF of MIM plus the inverter `Cgd`, and a keeper that parks the output at the trip point while disabled |
| `etaclamp_limiter` | source-follower clamps (NMOS 300/0.15 um in 5 um fingers from `vdd`, PMOS 1000/0.15 um to `vss`) whose drains reach the rails through 15 to 20 ohm of poly, their gates resting on replica diodes decoupled by 5 pF, and two low-Vt restore followers gated by the LNA output with 2.1 kohm of poly in series |
| `etaclamp_follower` | low-Vt NMOS and PMOS followers with bodies on their sources, AC coupled from the LNA output, biased from a replica stack, with 21 ohm of poly in series, and a low-Vt NMOS pass device with its gate on `vdd` ahead of the NMOS gate's coupling capacitor |
| `etaclamp_bias` | beta-multiplier reference of 10 uA with start-up, power-down switches and a `ready_b` detector |
| `etaclamp_ctrl` | `en_i = en`, `en_n = !en`, `ready = en & ready_b`, in `sky130_fd_sc_hd` cells (`buf_8`, `inv_16`, `and2_0`) |

## Limiter

The limiter is a pair of source-follower clamps on the input, an NMOS from `vdd` and a PMOS
to `vss`. Each clamp's gate rests on a diode-connected replica of it, fed from a poly
resistor and decoupled by 5 pF, so the clamp turns on by itself as soon as the input passes
its rail, with the macro enabled or not and with no loop delay. Two small restore
followers, gated by the LNA output, take the current that is left on the input after the
pulse. The specification's technique is a different circuit, two large clamps switched by
feedback inverters that sense the LNA output. In SKY130 that loop drives the clamps too
late at the slow corners, can hold 43 mA only bang-bang, and fires the opposite clamp as it
lets go, so it cannot keep the input within 0.5 V of the rails (`doc/design_notes.md`, "Why
the specified limiter is out of reach"). It stays open in `signoff/pending`. The follower
clamps cost input capacitance, 0.44 to 0.50 pF for the whole limiter (`limiter_cin`) against
about 0.17 pF for a common-source pair at full drive, and their rests draw most of the
9.1 to 17.3 uA that the macro takes while disabled at 85 C (`powerdown`).

Each clamp carries up to 43 mA in its half of the pulse, through the core's own metal. The
core's own configuration, `signoff/etaclamp_core.toml`, extracts the drawn core with wire
resistance and drives its `in` port from the pulser, transducer and coupling capacitor
(`core_clamp`, both polarities, LNA output loaded with 0.8 pF of MIM), and holds the charge
gain of the core alone on the same extraction (`core_gain`, from a 1 pF source with 0.8 pF
on the LNA output). These rows are the project's own, at its five corners (`signoff run
signoff/etaclamp_core.toml` in CI):

| Row | Limit | tt | ss | ff | ss, 85 C | sf | Source |
|---|---|---|---|---|---|---|---|
| core_clamp_low | at least -0.5 V | -0.3483 | -0.3807 | -0.3107 | -0.4164 | -0.4386 | extracted with wire resistance |
| core_clamp_high | at most 0.5 V | 0.3799 | 0.4385 | 0.3191 | 0.45 | 0.4197 | extracted with wire resistance |
| core_gain | at least 11 dB | 12.64 | 12.96 | 11.51 | 12.39 | 12.28 | extracted with wire resistance |

The corners are those of the table below, with ss also at 1.62 V and 85 C, where the clamp
levels are highest. The port's excursion is the clamp level plus the drop in the drawn
metal and the fingers' own contacts, which at 43 mA is about 40 mV on each side
(`doc/design_notes.md`, "Clamp current on the drawn metal").

### Pulse rate

Over a pulse period T, a path that carries a charge Q and an integral of the squared current
S in each pulse carries an average current of Q/T and an rms current of sqrt(S/T). The
`release` bench integrates each clamp's current over the pulse (schematic core), and
`benches/electromigration.py` holds every piece of the drawn path to the kit's ratings:
the input lane, the clamp buses, the finger strips with their contacts and vias, the vias
to and from the drain poly, the rail stub and the supply lane, with the widths and cut
counts that `layout/etaclamp_core.py` draws. The ratings are those that the technology
LEF of the kit's `sky130_fd_sc_hd` library gives in its LAYER entries for metal 1 to 4 and
their cuts, at a junction temperature of 90 C: 2.8 mA/um average and 6.1 mA/um rms for
metal 1 and 2, 6.8 and 14.9 mA/um for metal 3 and 4, and 0.29 to 0.48 mA average for each
cut. Each clamp moves 0.33 nC a pulse (from the `release` tables of the same run), and the
narrowest piece, the 3 um metal 2 stub from each drain resistor to its supply lane, reaches
its average rating at 25.6 MHz (`pulse_rate_n_khz` and `pulse_rate_p_khz`, worst corner).
That is far above any pulse rate that leaves a 600 ns echo window after each pulse.

The drain poly is not covered by this. It carries 1.25 mA per um of width at the peak
(`drain_poly_peak_ma_per_um`), over the 0.5 mA per um up to which the kit states its
`res_high_po` model valid (SkyWater SKY130 PDK documentation, Device Details, "P+ poly
precision resistors", operating ranges where the SPICE models are valid), and the kit gives
the poly no average or rms rating. This stays open in
`signoff/pending` as `review_drain_poly_current`.

## Performance

The table has every row of the sign-off at each corner. The corners are tt at 1.80 V and
27 C, ss at 1.62 V and 0 C, ff at 1.98 V and 85 C, and sf and fs at 1.62 V and 85 C. Rows
over mismatch samples or over the ranges of supply and temperature give their worst value
and where it was found. The table is written by `make datasheet` from the run's
`values.csv`, and its last column says what was simulated. The rows whose figure is a
"stretch" gate nothing and are printed only. The limits are those of the specification,
apart from the project's own rows on the limiter and on the macro's nodes during the pulse
(from `recovery_range` on).

<!-- rows: written by doc/datasheet_tables.py -->
| Row | Limit | tt | ss | ff | sf | fs | Worst elsewhere | Source |
|---|---|---|---|---|---|---|---|---|
| gain | at least 0 dB | 4.846 | 4.948 | 3.833 | 3.887 | 3.656 |  | extracted |
| flatness | at most 3 dB | 0.2661 | 0.5172 | 0.3753 | 0.4465 | 0.5177 |  | extracted |
| gain_mismatch | at least 0 dB |  |  |  |  |  | 4.686 (sf temp=0 vdd=1.62 sample 100, 300 runs) | extracted |
| flatness_mismatch | at most 3 dB |  |  |  |  |  | 0.5245 (ss temp=0 vdd=1.62 sample 40, 300 runs) | extracted |
| clamp_low | at least -0.5 V | -0.2899 | -0.3334 | -0.2711 | -0.3809 | -0.3158 |  | extracted |
| clamp_high | at most 0.5 V | 0.3139 | 0.357 | 0.2629 | 0.3547 | 0.3586 |  | extracted |
| recovery | at most 1 dB | 0.1067 | 0.1814 | 0.0881 | 0.166 | 0.3053 |  | extracted |
| snr | at least 18 dB | 26.39 | 25.86 | 25.7 | 24.44 | 24.44 |  | extracted |
| wake | at most 1000 ns | 137.5 | 218.8 | 125 | 250 | 256.2 |  | extracted |
| power | at most 14 mW | 9.045 |  |  |  |  |  | extracted |
| powerdown_current (stretch) | at most 1 uA |  |  |  |  |  | 17.29 (ff temp=85, 5 runs) | extracted |
| zout_low (stretch) | at least 45 ohm | 46.44 | 53.4 | 40.72 | 55 | 43.12 |  | extracted |
| zout_high (stretch) | at most 55 ohm | 47.78 | 56.46 | 41.55 | 57.75 | 44.98 |  | extracted |
| function_tt | at least 0 dB | 4.709 |  |  |  |  |  | extracted |
| function | at least 0 dB | 4.709 | 4.731 | 3.713 | 3.691 | 3.302 |  | extracted |
| lna_stability | at least 45 deg | 116.6 | 121.8 | 111 | 119.4 | 109.2 |  | extracted |
| limiter_stability | at least 45 deg | 67.99 | 58.03 | 76.32 | 64.39 | 65.54 |  | extracted |
| startup | at least 0.95 | 1 | 1 | 1 | 1 | 1 |  | schematic |
| model_gain | at most 0.5 dB | 0.0025 | 0.0272 | 0.007 | 0.0187 | 0.0254 |  | model against extracted |
| logic_bench | at most 0 | 0 |  |  |  |  |  | RTL and netlist, Icarus |
| logic_reset | at most 0 | 0 |  |  |  |  |  | RTL and netlist, Icarus |
| logic_route | at most 0 | 0 |  |  |  |  |  | OpenROAD, routed |
| logic_slack_slow | at least 0 ns | 0.327 |  |  |  |  |  | OpenROAD, routed |
| logic_slack_fast | at least 0 ns | 0.514 |  |  |  |  |  | OpenROAD, routed |
| recovery_range | at most 1 dB |  |  |  |  |  | 0.3053 (fs temp=85 vdd=1.62, 8 runs) | extracted |
| clamp_low_range | at least -0.5 V |  |  |  |  |  | -0.3809 (sf temp=85 vdd=1.62, 8 runs) | extracted |
| clamp_high_range | at most 0.5 V |  |  |  |  |  | 0.3586 (fs temp=85 vdd=1.62, 8 runs) | extracted |
| clamp_n_released | at most 2 uA | 0 | 0 | 0 | 0.0001 | 0 |  | schematic |
| clamp_p_released | at most 2 uA | 0 | 0 | 0.0002 | 0.0001 | 0.0074 |  | schematic |
| clamp_n_vds | at most 1.95 V | 1.713 | 1.543 | 1.875 | 1.582 | 1.522 |  | schematic |
| clamp_p_vds | at most 1.95 V | 1.708 | 1.589 | 1.77 | 1.525 | 1.554 |  | schematic |
| clamp_n_vds_range | at most 1.95 V |  |  |  |  |  | 1.915 (sf temp=85 vdd=1.98, 8 runs) | schematic |
| clamp_p_vds_range | at most 1.95 V |  |  |  |  |  | 1.876 (fs temp=0 vdd=1.98, 8 runs) | schematic |
| clamp_high_mismatch | at most 0.5 V |  |  |  |  |  | 0.3929 (ss temp=85 vdd=1.62 sample 22, 30 runs) | extracted |
| recovery_mismatch | at most 1 dB |  |  |  |  |  | 0.1226 (ss temp=85 vdd=1.62 sample 28, 30 runs) | extracted |
| clamp_low_disabled | at least -0.5 V | -0.3232 | -0.3472 | -0.2947 | -0.4073 | -0.3299 |  | extracted |
| clamp_high_disabled | at most 0.5 V | 0.3244 | 0.3726 | 0.2654 | 0.3576 | 0.3647 |  | extracted |
| parked_levels | at most 0.2 V | 0.04949 | 0.02283 | 0.04767 | 0.03905 | 0.124 |  | extracted |
| frame_clamp_low | at least -0.5 V | -0.2902 | -0.3275 | -0.2658 | -0.3804 | -0.3052 |  | extracted |
| frame_clamp_high | at most 0.5 V | 0.3139 | 0.3555 | 0.2626 | 0.3549 | 0.3588 |  | extracted |
| node_high | at most 0.7 V | 0.4152 | 0.357 | 0.5994 | 0.3876 | 0.3586 |  | extracted |
| node_low | at least -0.7 V | -0.2899 | -0.4153 | -0.2711 | -0.3809 | -0.3158 |  | extracted |
| node_high_range | at most 0.7 V |  |  |  |  |  | 0.6112 (sf temp=0 vdd=1.98, 4 runs) | extracted |
| node_low_range | at least -0.7 V |  |  |  |  |  | -0.346 (sf temp=85 vdd=1.98, 4 runs) | extracted |
<!-- end of rows -->

A few figures need a word:

- `recovery` is the change of a 1 mV echo's gain 600 ns after the pulse, against the same
  echo with the pulser silent, for the worse polarity.
- `snr` follows the definition below.
- `wake` is the time from `en` rising until the 40 MHz tone at the load stays within 1 dB
  of its final amplitude, and `power` is the supply power after the wake.
- `lna_stability` and `limiter_stability` are phase margins from Tian's probe placed at the
  LNA inverter's gates in the extracted core, with the limiter idle and with a restore
  follower set conducting from 1 to 100 uA.
- `model_gain` is the model's gain at 40 MHz against the transistor chain's at the same
  corner (see Model).
- `node_high` and `node_low` are the highest node above the supply and the lowest node of
  the top level, the follower and the bias while the pulse and its recovery last, in both
  polarities (`stress`). The follower's NMOS gate `gn` rests at the supply and sets the
  highest node at ff, sf and tt. A pass device on its coupling capacitor stops following
  the LNA output about a threshold below `vdd`, so `gn` rises at most 0.61 V above the
  supply (sf, 1.98 V, 0 C). The lowest node is the input or the PMOS gate `gp`.
- The clamp levels (`clamp_low`, `clamp_high` and their project rows) come from an
  extraction with capacitance only, as every row of this run does. The core's own rows
  under Limiter hold the same levels on an extraction with wire resistance, which adds the
  drawn metal between the `in` port and the clamps.

The gain depends on the pulser's diode pair, whose capacitance loads the transducer node.
At tt it falls by 3.3 dB for the first picofarad a diode and by 1.5 dB for the fourth
(`doc/sweep_diode.txt`, from `make sweep-diode`, extracted core). With 3 pF a diode it is
0.3 dB at tt and below 0 dB at ff and sf, so a pulser with a larger pair than the 0.87 pF
one simulated here loses gain and SNR accordingly.

## Operating point

From the `op` bench (`signoff sim` at each corner, schematic), which builds the core from
its blocks' schematics because the extracted core does not keep device names.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| LNA current (mA) | 2.85 | 1.19 | 4.87 | 1.71 | 2.42 |
| LNA `gm` (mS) | 29.6 | 20.1 | 33.7 | 20.7 | 23.5 |
| LNA `A0` | 31.5 | 38.4 | 23.6 | 32.1 | 24.9 |
| LNA output at rest (V) | 0.83 | 0.74 | 0.95 | 0.71 | 0.86 |
| Follower pair current (mA) | 2.02 | 1.42 | 3.02 | 1.72 | 2.66 |
| Least follower `Vds - Vdsat` (mV) | 356 | 156 | 145 | 308 | 86 |
| Clamp current at rest, n / p (pA) | 1.0 / 1.1 | 0.98 / 0.17 | 5.1 / 180 | 140 / 67 | 33 / 7210 |
| Clamp gate movement at 40 MHz, n / p (per volt at the LNA output) | 0.0005 / 0.0005 | 0.0004 / 0.0004 | 0.0007 / 0.0007 | 0.0005 / 0.0004 | 0.0007 / 0.0007 |

## Input capacitance and limiter sizing

The clamps are sized from `C_LIM = gamma * C_HV / 2` with `gamma = alpha * (dVp/dt)max` and
`(dVp/dt)max = 2 pi f Vpp` = 25.1 V/ns. The sizing sweep (`make tables`, ss, 1.62 V, 0 C,
schematic) gives `alpha` = 4.0 pF/A for a pair of common-source clamps at full gate drive,
so `gamma` = 0.10 and `C_LIM` = 0.17 pF for 110 um and 340 um devices at L 0.15 um. The
clamps here are followers that turn on from a gate rest near their threshold, so they are
wider (300 um and 1000 um). Their gates are AC grounded by the 5 pF rests, so only their
source junctions and gate-source capacitance load the input.

Everything on the input at 40 MHz:

| Element | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Limiter, all of it (fF), `limiter_cin` | 470 | 503 | 438 | 490 | 485 |
| of which the NMOS clamp's source junction (fF) | 85 | 101 | 70 | 69 | 108 |
| of which the PMOS clamp's source junction (fF) | 227 | 247 | 206 | 258 | 213 |
| `gamma = 2 C_LIM / C_HV` | 0.27 | 0.29 | 0.25 | 0.28 | 0.28 |

The rest of the limiter's capacitance is the clamps' gate-source overlap and the restore
followers. Beside the limiter, the input carries the pad side of the coupling capacitor
(`kappa * C_HV`, 0.52 pF), the LNA's gate with its Miller capacitance, which sets the
charge gain through `Cf_eff` (241 to 301 fF, see `doc/model_fit.md`), and the wiring of the
drawn core (about 460 fF from extraction, most of it between the clamps' input and drain
strips and buses). `limiter_cin` runs the limiter alone on its
schematic at the input's operating point (`signoff sim` at the five corners), so `C_LIM` is
0.50 pF at ss and `gamma` 0.29. The first limiter, with its fast-path capacitors, loaded the
input with 1.6 to 1.8 pF.

## Noise and SNR

The SNR is the peak of the echo at the load over the rms noise at the load. The peak is
|G(40 MHz)| times the 1 mV echo EMF, where G is the `.ac` gain from the EMF to the 50 ohm
load. The noise is the output noise density from `.noise`, integrated from 10 to 120 MHz.
This is how Table II of "A 100-V Withstanding Analog-Front-End for High-Resolution
Intravascular Ultrasound Imaging" (Chen, Fleischman, Majerus), Section IV, states its SNR
for the same 1 mV echo. At tt, for example, 4.85 dB of gain gives a peak of 1.75 mV, and
against 84 uV rms of noise that is 26.4 dB.

The noise at the load by source, in uV rms from 10 to 120 MHz (`make noise-budget`,
schematic core so that the LNA and limiter can be told apart):

| Source | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| LNA inverter and switches | 76.4 | 85.8 | 70.9 | 89.3 | 82.8 |
| LNA feedback resistor | 33.4 | 31.3 | 33.4 | 30.8 | 32.4 |
| Transducer, 30 kohm | 31.5 | 30.9 | 30.1 | 31.4 | 28.6 |
| Follower | 14.7 | 12.8 | 18.9 | 13.8 | 23.0 |
| Pulser resistor and diodes | 7.0 | 6.6 | 6.9 | 6.8 | 6.7 |
| Load, 50 ohm | 4.7 | 4.8 | 4.7 | 5.6 | 4.9 |
| Limiter | 6.0 | 5.2 | 10.6 | 5.2 | 18.1 |
| Control logic | 2.3 | 1.7 | 2.6 | 2.6 | 3.7 |
| Bias | 1.6 | 1.3 | 2.0 | 1.4 | 1.8 |
| Total | 91.0 | 97.7 | 87.1 | 101.1 | 98.3 |

The LNA's channel noise is about 70% of the noise power, and `Rf` and the transducer's
30 kohm come next at about 12% each. The schematic core has more gain than the extracted
one, so its output noise at tt is about 8% higher than the `noise` bench reads on the
extracted core (91 against 84 uV rms), at much the same SNR.

The model gives the SNR against echo amplitude (`make model-records`, model fitted at each
corner). An SNR of 18 dB needs an echo of 382 uV at tt and 481 uV at sf, and the chain
compresses by 1 dB at 51 mV (fs) to over 100 mV.

![Model SNR against echo amplitude](plots/model_snr.png)

## Control logic

`rtl/etaclamp_ctrl.sv` is synthesised by Yosys for the analog benches (`make ctrl`), and
goes through the PDK's stock OpenROAD flow on `sky130_fd_sc_hd` for its layout
(`flow/ctrl_flow.py`). The flow times the paths from `en` to `en_i`, `en_n` and `ready`, and
from `ready_b` to `ready`, against a 3 ns budget with 0.6 pF on `en_i` and 1.2 pF on
`en_n`, at `ss_100C_1v60` and `ff_n40C_1v95` with a 5% derate.

| Path | Slack, slow (ns) | Slack, fast (ns) |
|---|---|---|
| `en` to `en_i` | 0.93 | 2.16 |
| `en` to `en_n` | 0.33 | 1.80 |
| `en` to `ready` | 1.05 | 2.26 |
| `ready_b` to `ready` | 1.20 | 2.29 |

These are setup slacks against the 3 ns budget from the CI run (`ctrl_flow`, routed, with
the flow's parasitics). The routed block has no DRC violation and takes 116 um2 of cells.
The testbench (`ctrl_bench`) drives every input state, `ready_b` unknown and floating
included, and every transition between two of them, and compares the RTL and the
synthesised netlist with a reference model: 840 checks, no failure. The reset test
(`ctrl_reset`) starts both from power-up with unknown inputs and finds no unknown or
floating output once `en` is low: 84 checks. The analog benches simulate the Yosys
netlist, which drives `en_n` with `inv_16` and `en_i` with `buf_8`. The OpenROAD flow
synthesises and sizes its own netlist from the same RTL, and that netlist is timed and
routed but not simulated.

## Model

The Python model in `model/` holds the charge amplifier's gain with its low and high poles,
the follower's gain and coupling corner, the back termination, the EMF-referred noise, the
clamp levels and the recovery constant after a pulse. The `model` bench fits every circuit
parameter from block runs at the corner it runs at, with the core extracted, and compares
the model's 40 MHz gain with a whole-chain `.ac` in the same run (`model_gain` above).
`doc/model_fit.md` has the equations and the fitted values at each corner,
`doc/model_train.md` long pulse-echo trains, and `doc/model_snr.md` SNR against echo
amplitude, all from `make model-records`.

The model's echo error after a pulse comes only from the offset that the pulse leaves at
the LNA output. For small echoes the `pulse` bench on transistors is the figure to use.

## Waveforms

![Gain at the five corners](plots/gain_corners.png)

The gain from the echo EMF to the load at the five corners (`make plots`, extracted core).
The shaded band is 20 to 80 MHz, where the flatness row applies.

![One pulse at tt](plots/pulse_tt.png)

One 100 V pulse at 100 ns and a 1 mV echo 600 ns later at tt (`make plots`, extracted
core). The input is held between about -0.3 V and vdd + 0.31 V and returns to its operating
point within about 100 ns. The LNA output takes longer to come back, but it is back in its
linear range well before the echo.

![One frame at tt](plots/frame_tt.png)

A whole frame at tt (`make frame`, extracted core): disabled at first, enabled at 100 ns,
the 100 V pulse at 1100 ns and a 1 mV, four-cycle echo at 1700 ns.

## Area

The drawn core, `etaclamp_core`, is 144.0 um by 110.6 um, 15 924 um2 (`signoff run signoff/etaclamp_core.toml`).
The two 5 pF MIM capacitors of the clamp rests take about a third of it, with the rests'
poly resistors under them.

The follower, bias and control logic are not drawn. Drawn at the core's own density of
2.14 um2 of layout for each um2 of device, they would add about 8 800 um2, so the
macro would be about 24 700 um2 before the wiring between blocks and the supply ring
(`make area`, `doc/area_estimate.txt`).

![The drawn core](plots/etaclamp_core.png)
