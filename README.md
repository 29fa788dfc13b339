# EtaClampFrontend

EtaClampFrontend is the receive front end of a catheter-tip intravascular ultrasound
chip, built as a SKY130 hard macro. A 40 MHz polymer transducer reaches its input pad
through an off-die 3.45 pF coupling capacitor. The same transducer is fired by a 100 V
peak-to-peak pulser, so an active limiter holds the input within 0.5 V of the rails while
the pulse lasts. A self-biased inverter LNA then amplifies the 1 mV echoes, and a
complementary source follower with a 50 ohm source impedance drives the coax. The macro
powers down between frames and wakes within 1 us.

```
              3.45 pF (off die)               etaclamp_top
transducer ----||----+--- in ----+---------------------------------------------+
(EMF, 2.2 pF,        |           |  etaclamp_core                              |
 30 kohm)       kappa*C_HV       |  +-----------------------------+            |
                     |           +--| etaclamp_lna  (Rf, Cf)      |-- lna_out --> etaclamp_follower --> out (50 ohm)
pulser 100 Vpp      gnd          |  | etaclamp_limiter (follower  |      |               ^ vbn
10 ohm + diodes                  |  |   clamps, restore followers)|<-----+               |
                                 |  +-----------------------------+              etaclamp_bias
                                 |                                                     ^
                       en ------> etaclamp_ctrl (kit cells) --> en_i, en_n --------------+--> ready
```

Each block is one hand-written SPICE subcircuit under `spice/`. The control logic is
SystemVerilog (`rtl/etaclamp_ctrl.sv`) synthesised by Yosys to `sky130_fd_sc_hd` cells, and
every bench simulates those cells as transistors.

The pins, operating conditions and per-corner figures are in `doc/datasheet.md`.

## Results

The LNA and the limiter are drawn (`etaclamp_core`, 137.0 by 107.3 um), and every bench
simulates them from their extracted layout, with the follower, bias and control logic as
schematics, except `op`, `release` and `loop`, which need device terminals or a cut inside the
LNA and build the core from its blocks' schematics. The figures are from `signoff run
signoff/etaclamp.toml` in CI on 2026-12-20 at the corners tt (1.80 V, 27 C), ss (1.62 V,
0 C), ff (1.98 V, 85 C), sf and fs (1.62 V, 85 C), and the worst corner is named. Mismatch
rows are 100 fixed-seed samples at each of ss, sf and fs, 1.62 V, 0 C.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Gain, EMF to load, 40 MHz | at least 0 dB | 3.93 dB | fs | met |
| Flatness, 20 to 80 MHz | at most 3 dB | 0.55 dB | fs | met |
| Gain, 300 mismatch samples | at least 0 dB | 4.74 dB | sf | met |
| Flatness, 300 mismatch samples | at most 3 dB | 0.45 dB | fs | met |
| Lowest input during the pulse | at least -0.5 V | -0.387 V | sf | met |
| Input above supply during the pulse | at most 0.5 V | 0.409 V | fs | met |
| Echo 600 ns after the pulse | within 1 dB | 0.25 dB | fs | met |
| SNR, 1 mV echo, 10 to 120 MHz | at least 18 dB | 24.6 dB | sf | met |
| Wake, gain within 1 dB | at most 1000 ns | 250 ns | sf | met |
| Supply power | at most 14 mW at tt | 9.03 mW | tt | met |
| Whole frame, echo gain | at least 0 dB | 3.63 dB (4.86 dB at tt) | fs | met |
| LNA loop phase margin (schematic) | at least 45 deg | 109 deg | tt | met |
| Limiter loop phase margin (schematic) | at least 45 deg | 58 deg | ss | met |
| Bias start-up ratio at 1 us | at least 0.95 | 1.000 | ff | met |
| Power-down current at 85 C (stretch) | at most 1 uA | 6.6 uA | ff | missed |
| Output impedance (stretch) | 45 to 55 ohm | 40.7 to 57.5 ohm | ff, sf | missed |
| Model against transistors | at most 0.5 dB | not built | | open |
| Control logic bench, reset test, flow | | not built | | open |

The project's own rows hold the limiter over the specification's ranges: the echo error is
0.29 dB at worst over sf and fs at 1.62 and 1.98 V and 0 and 85 C, the clamps carry no more
than 0.0002 uA 600 ns after the pulse, a pulse with enable low stays within -0.40 V and vdd +
0.42 V, the parked levels stay within 0.12 V of the enabled ones, and 30 mismatch samples at
ss, 85 C keep the input within vdd + 0.44 V. `doc/crossings.md` has every block's shortest
bench at the eleven crossings of supply, temperature, process and passives (`make crossings`,
extracted core). Every row holds there except `power`, which the specification sets at tt
only and which reads 15.2 to 15.6 mW at 1.98 V on ff and fs. The drawn core passes DRC, LVS
and extraction in `signoff run signoff/etaclamp_core.toml`.

Every binding transistor row is met at every corner. What is still open stands in
`signoff/pending`, which CI prints: the model, the control logic's bench, reset test and
flow, their planted faults, the limiter's clamps not being switched by feedback inverters as
the specification's technique asks (`doc/design_notes.md` records the attempts), and the
clamps' drain-source voltage during the pulse.

## Sign-off

The project needs the sign-off command `signoff` on the PATH, with ngspice, Yosys and the
SKY130 PDK under `$PDK_ROOT`. `signoff run signoff/etaclamp.toml` runs every bench at every
corner and holds each figure to the locked rows in `signoff/etaclamp.limits.toml`. Its last
line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in
`signoff/pending` the verdict is SIGNOFF OPEN.

## Use

On a fresh machine with the tools above:

    make frame    # the whole pulse-echo frame at tt, its figures and doc/plots/frame_tt.png
    make check    # the tests, the control-logic build and the whole sign-off run

The tests alone are `python3 -m pytest -q tests`. Other targets: `make tables` builds the
gm/ID, delay and alpha tables under `build/tables/`, `make ctrl` synthesises the control
logic, `make layout` draws the core into `build/gds/`, `make sweep-diode` records gain and
SNR against the pulser diode capacitance in `doc/sweep_diode.txt`, and `make crossings` runs
the shortest bench of every block at the eleven crossings of supply, temperature, process
and passives and writes `doc/crossings.md`. CI runs `.ci/run`, which installs the packages,
runs the tests, builds everything and runs the sign-off.

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file |
| `rtl/`, `flow/` | control logic and its synthesis to kit cells |
| `benches/` | ngspice testbenches and the scripts that read their results |
| `sizing/` | gm/ID, delay and alpha sweeps |
| `layout/` | the gdstk script that draws `etaclamp_core` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |
| `tests/` | tests, with `cases/` written here and `fixtures/` taken from elsewhere |
