# EtaClampFrontend datasheet

EtaClampFrontend receives 40 MHz echoes from a polymer transducer that is also fired by a
100 V pulser. An active limiter holds the LNA input near the rails during the pulse, a
self-biased inverter charge amplifier takes the echo charge, and a complementary source
follower drives 50 ohm coax through a 50 ohm source impedance. The LNA and the limiter form
the drawn core, `etaclamp_core`. Unless a figure says otherwise, it comes from `signoff run
signoff/etaclamp.toml` of 2026-12-20 (the CI run of the commit that added the keeper change),
with the core extracted from its layout and the other blocks as schematics. The row limits
are in the README.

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

## Blocks

| Block | Contents |
|---|---|
| `etaclamp_lna` | low-Vth inverter (NMOS 120/0.5 um, PMOS 180/0.5 um) between standard-Vth header and footer switches, with parking switches on the inverter sources while disabled, `Rf` 130 kohm of `res_high_po`, `Cf` 53 fF of MIM plus the inverter `Cgd`, and a keeper that parks the output at the trip point while disabled |
| `etaclamp_limiter` | source-follower clamps with drains on the rails (NMOS 300/0.15 um from `vdd`, PMOS 1000/0.15 um to `vss`), their gates resting on replica diodes decoupled by 5 pF, and two low-Vth restore followers gated by the LNA output with 2.1 kohm of poly in series |
| `etaclamp_follower` | low-Vth NMOS and PMOS followers with bodies on their sources, AC coupled from the LNA output, biased from a replica stack, with 21 ohm of poly in series |
| `etaclamp_bias` | beta-multiplier reference of 10 uA with start-up, power-down switches and a `ready_b` detector |
| `etaclamp_ctrl` | `en_i = en`, `en_n = !en`, `ready = en & ready_b`, in `sky130_fd_sc_hd` cells (`buf_8`, `inv_8`, `and2_0`) |

## Limiter sizing

The clamps are sized from `C_LIM = gamma * C_HV / 2` with `gamma = alpha * (dVp/dt)max` and
`(dVp/dt)max = 2 pi f Vpp` = 25.1 V/ns. The sizing sweep (`make tables`, ss, 1.62 V, 0 C,
schematic) gives `alpha` = 4.0 pF/A for a pair of common-source clamps at full gate drive,
so `gamma` = 0.10 and `C_LIM` = 0.17 pF for 110 um and 340 um devices at L 0.15 um. The clamps here are followers that turn on from a gate rest near their threshold, so they
are wider (300 um and 1000 um), but their gates are AC grounded and only their sources and
gate-source capacitance load the input. Everything that the limiter puts on the input,
restore followers included, is 0.43 pF (ff) to 0.50 pF (ss) (`limiter_cin`, `signoff sim`
at the five corners, schematic), so `C_LIM` is 0.50 pF at ss and `gamma` 0.29. The first
limiter, with its fast-path capacitors, loaded the input with 1.6 to 1.8 pF.

## Operating point

From the `op` bench (`signoff sim` at each corner), which builds the core from its blocks'
schematics because the extracted core does not keep device names: tt is 1.80 V, 27 C; ss
1.62 V, 0 C; ff 1.98 V, 85 C; sf and fs 1.62 V, 85 C.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| LNA current (mA) | 2.85 | 1.19 | 4.87 | 1.71 | 2.42 |
| LNA `gm` (mS) | 29.6 | 20.1 | 33.7 | 20.7 | 23.5 |
| LNA `A0` | 31.5 | 38.4 | 23.6 | 32.1 | 24.9 |
| LNA output at rest (V) | 0.83 | 0.74 | 0.95 | 0.71 | 0.86 |
| Follower pair current (mA) | 2.02 | 1.42 | 3.02 | 1.72 | 2.66 |
| Least follower `Vds - Vdsat` (mV) | 356 | 156 | 145 | 308 | 86 |
| Clamp current at rest, n / p (pA) | 0.01 / 0.02 | 0.04 / 0.004 | 0.007 / 2.5 | 3.1 / 1.4 | 0.6 / 219 |
| Clamp gate movement at 40 MHz, n / p (per volt at the LNA output) | 0.0005 / 0.0004 | 0.0004 / 0.0003 | 0.0007 / 0.0007 | 0.0004 / 0.0004 | 0.0007 / 0.0007 |
| Limiter input capacitance (fF), `limiter_cin` | 468 | 501 | 435 | 485 | 479 |

## Dynamic figures

From the CI run named above, extracted core. `release` and `loop` build the core from the
blocks' schematics (`release` reads the clamps' own terminals, and `loop` cuts the LNA's
feedback path inside the block).

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Gain, EMF to load, 40 MHz (dB), `ac` | 5.00 | 5.11 | 4.00 | 4.06 | 3.93 |
| Flatness, 20 to 80 MHz (dB), `ac` | 0.28 | 0.42 | 0.39 | 0.37 | 0.55 |
| Charge-gain capacitance (fF), `ac` | 260 | 243 | 300 | 266 | 296 |
| Output noise 10 to 120 MHz (uV rms), `noise` | 83 | 90 | 80 | 94 | 91 |
| SNR, 1 mV echo (dB), `noise` | 26.6 | 26.0 | 25.9 | 24.6 | 24.7 |
| Input low / high during the pulse (V from rail), `pulse` | -0.31 / 0.34 | -0.34 / 0.39 | -0.27 / 0.31 | -0.39 / 0.39 | -0.32 / 0.41 |
| Echo error 600 ns after the pulse (dB), `pulse` | 0.11 | 0.19 | 0.08 | 0.17 | 0.25 |
| LNA output offset as the echo starts (mV), `pulse` | 86 | 116 | 45 | 69 | 40 |
| Clamp current 600 ns after the pulse, n / p (uA), `release` | 0.0000 / 0.0000 | 0.0000 / 0.0000 | 0.0000 / 0.0000 | 0.0000 / 0.0000 | 0.0000 / 0.0002 |
| Input low / high, pulse with enable low (V from rail), `pulse_off` | -0.33 / 0.36 | -0.36 / 0.40 | -0.30 / 0.32 | -0.40 / 0.40 | -0.33 / 0.42 |
| Wake to within 1 dB of the `.ac` gain (ns), `wake` | 138 | 219 | 131 | 250 | 238 |
| Supply power (mW), `wake` | 9.03 | 4.40 | 16.0 | 5.77 | 8.55 |
| Frame echo gain (dB), `frame` | 4.86 | 4.89 | 3.89 | 3.86 | 3.63 |
| Input low / high in the frame (V from rail), `frame` | -0.29 / 0.34 | -0.32 / 0.38 | -0.27 / 0.31 | -0.37 / 0.39 | -0.30 / 0.41 |
| LNA / limiter loop phase margin (deg), `loop` | 109 / 67 | 113 / 58 | 111 / 74 | 112 / 64 | 130 / 66 |
| Parked input and output against the enabled levels (V), `powerdown` | 0.05 | 0.02 | 0.05 | 0.04 | 0.12 |
| Power-down current at 85 C (uA), `powerdown` | 4.6 | 3.2 | 6.6 | 3.6 | 4.9 |
| Output impedance, 20 to 80 MHz (ohm), `zout` | 46 to 48 | 53 to 56 | 41 to 41 | 55 to 57 | 43 to 45 |

Over sf and fs at 1.62 and 1.98 V and 0 and 85 C, the echo error is 0.29 dB at worst (sf,
1.98 V, 0 C) and the input stays within -0.39 V and vdd + 0.41 V. Over 30 mismatch samples
at ss, 1.62 V, 85 C the input reaches vdd + 0.44 V at worst and the echo error 0.13 dB.
The power-down current misses its 1 uA stretch row, mostly through the limiter's replica
rests (about 2 uA each at 1.98 V), which keep the clamps armed while the macro is disabled.

The gain at tt falls by 3.3 dB for the first picofarad of pulser diode capacitance and by
1.5 dB for the fourth (`doc/sweep_diode.txt`, from `make sweep-diode`, extracted core). With
3 pF a diode it is 0.4 dB at tt and below 0 dB at ff and sf, so a pulser with a larger pair
than the 0.87 pF one simulated here loses gain and SNR accordingly.

## SNR

The SNR is the peak of the echo at the load over the rms noise at the load. The peak is
|G(40 MHz)| times the 1 mV echo EMF, where G is the `.ac` gain from the EMF to the 50 ohm
load. The noise is the output noise density from `.noise`, integrated from 10 to 120 MHz.
This is how Table II of "A 100-V Withstanding Analog-Front-End for High-Resolution
Intravascular Ultrasound Imaging" (Chen, Fleischman, Majerus), Section IV, states its SNR
for the same 1 mV echo. At tt, for example, 5.00 dB of gain gives a peak of 1.78 mV, and
against 83 uV rms of noise that is 26.6 dB.

## Waveforms

![One frame at tt](plots/frame_tt.png)

The frame starts disabled, enables at 100 ns, takes the 100 V pulse at 1100 ns and
receives a 1 mV, four-cycle echo at 1700 ns (`make frame`, tt, extracted core). The input
is clamped at -0.29 V and vdd + 0.34 V and returns to its operating point within about
100 ns of the pulse. The output steps into the 1 nF DC block at wake and settles before the
pulse.

## Area

The drawn core, `etaclamp_core`, is 137.0 um by 107.3 um, 14 704 um2 (`signoff run
signoff/etaclamp_core.toml`). The two 5 pF MIM capacitors of the clamp rests take about a
third of it, with the rests' poly resistors under them. The follower, bias and control
logic are not drawn yet, so no macro area is given.

![The drawn core](plots/etaclamp_core.png)
