# EtaClampFrontend datasheet

EtaClampFrontend receives 40 MHz echoes from a polymer transducer that is also fired by a
100 V pulser. An active limiter holds the LNA input near the rails during the pulse, a
self-biased inverter charge amplifier takes the echo charge, and a complementary source
follower drives 50 ohm coax through a 50 ohm source impedance. Every figure here comes from
the schematic (no layout is drawn yet), from `signoff run signoff/etaclamp.toml` of
2026-12-20, and the row limits are in the README.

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
so `gamma` = 0.10 and `C_LIM` = 0.17 pF for 110 um and 340 um devices at L 0.15 um. The clamps here are followers
that turn on from a gate rest near their threshold, so they are wider (300 um and 1000 um),
but their gates are AC grounded and only their sources and gate-source capacitance load the
input. Everything that the limiter puts on the input, restore followers included, is 0.50
pF at ss and 0.46 pF at tt (`limiter_cin`, schematic), so `C_LIM` is 0.50 pF and `gamma`
0.29. The first limiter, with its fast-path capacitors, loaded the input with 1.6 to 1.8 pF.

## Operating point

From the `ac` bench's operating point at each corner: tt is 1.80 V, 27 C; ss 1.62 V, 0 C;
ff 1.98 V, 85 C; sf and fs 1.62 V, 85 C.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| LNA current (mA) | 2.91 | 1.20 | 5.01 | 1.75 | 2.50 |
| LNA `gm` (mS) | 29.9 | 20.2 | 34.1 | 20.9 | 23.9 |
| LNA `A0` | 31.3 | 38.2 | 23.6 | 31.9 | 25.3 |
| LNA output at rest (V) | 0.84 | 0.85 | 0.92 | 0.69 | 0.84 |
| Charge-gain capacitance (fF) | 248 | 229 | 292 | 258 | 281 |
| Follower pair current (mA) | 2.03 | 1.42 | 3.02 | 1.72 | 2.66 |
| Least follower `Vds - Vdsat` (mV) | 356 | 156 | 145 | 308 | 86 |
| Clamp current at rest, n / p (uA) | 0.11 / 0.02 | 0.77 / 0.01 | 0.31 / 0.37 | 0.09 / 0.16 | 0.14 / 0.10 |
| Feedback-gate gain at 1 MHz, n / p | 0.07 / 0.03 | 0.05 / 0.02 | 0.09 / 0.04 | 0.04 / 0.03 | 0.06 / 0.04 |

## Dynamic figures

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Gain, EMF to load, 40 MHz (dB), `ac` | 5.39 | 5.65 | 4.23 | 4.35 | 4.39 |
| Flatness, 20 to 80 MHz (dB), `ac` | 0.25 | 0.30 | 0.31 | 0.26 | 0.32 |
| Output noise 10 to 120 MHz (uV rms), `noise` | 96 | 119 | 100 | 108 | 105 |
| SNR, 1 mV echo (dB), `noise` | 25.7 | 24.1 | 24.3 | 23.7 | 24.0 |
| Input low / high during the pulse (V from rail), `pulse` | -0.31 / 0.14 | -0.38 / 0.16 | -0.20 / 0.04 | -0.41 / 0.32 | -0.36 / 0.45 |
| Echo error 600 ns after the pulse (dB), `pulse` | 0.09 | 0.19 | 0.42 | 0.53 | 0.73 |
| Wake to within 1 dB (ns), `wake` | 175 | 450 | 394 | 256 | 469 |
| Supply power (mW), `wake` | 9.15 | 4.42 | 16.3 | 5.86 | 8.67 |
| Frame echo gain (dB), `frame` | 5.45 | 5.25 | 3.76 | 3.72 | 4.05 |
| Input low / high in the frame (V from rail), `frame` | -0.06 / 0.05 | -0.13 / 0.11 | 0.11 / 0.00 | -0.18 / 0.19 | -0.08 / 0.37 |
| LNA / limiter loop phase margin (deg), `loop` | 104 / 95 | 113 / 99 | 104 / 102 | 109 / 109 | 103 / 107 |
| Power-down current at 85 C (uA), `powerdown` | 1.78 | 0.66 | 3.28 | 0.58 | 1.64 |

The gain at tt falls by 3.3 dB for the first picofarad of pulser diode capacitance and by
1.5 dB for the fourth (`doc/sweep_diode.txt`, from `make sweep-diode`), so a pulser with a
larger pair than the 0.87 pF one simulated here loses gain and SNR accordingly.

## SNR

The SNR is the peak of the echo at the load over the rms noise at the load. The peak is
|G(40 MHz)| times the 1 mV echo EMF, where G is the `.ac` gain from the EMF to the 50 ohm
load. The noise is the output noise density from `.noise`, integrated from 10 to 120 MHz.
This is how Table II of "A 100-V Withstanding Analog-Front-End for High-Resolution
Intravascular Ultrasound Imaging" (Chen, Fleischman, Majerus), Section IV, states its SNR
for the same 1 mV echo. At tt, for example, 5.39 dB of gain gives a peak of 1.86 mV, and
against 96 uV rms of noise that is 25.7 dB.

## Waveforms

![One frame at tt](plots/frame_tt.png)

The frame starts disabled, enables at 100 ns, takes the 100 V pulse at 1100 ns and
receives a 1 mV, four-cycle echo at 1700 ns. The output steps into the 1 nF DC block at
wake and settles before the pulse.

## Area

No area is given until `etaclamp_core` is drawn.
