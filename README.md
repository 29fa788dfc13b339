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

The LNA and the limiter are drawn (`etaclamp_core`), and every bench simulates them from
their extracted layout, with the follower, bias and control logic as schematics of kit
devices and cells. Only `op` and `release`, which read device terminals, build the core
from its blocks' schematics. The figures are from `signoff run signoff/etaclamp.toml` in
CI on 2026-12-21 at the corners tt (1.80 V, 27 C), ss (1.62 V, 0 C), ff (1.98 V, 85 C), sf
and fs (1.62 V, 85 C), and the worst corner is named. Mismatch rows are 100 fixed-seed
samples at each of ss, sf and fs, 1.62 V, 0 C. That run extracts the core with capacitance
only. The last two rows are from `signoff run signoff/etaclamp_core.toml` in the same CI,
which extracts the core with wire resistance and pulses the core alone, at tt, ss, ff, and
ss and sf at 1.62 V, 85 C. `doc/datasheet.md` has every row at every corner.

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| Gain, EMF to load, 40 MHz | at least 0 dB | 3.66 dB | fs | extracted | met |
| Flatness, 20 to 80 MHz | at most 3 dB | 0.52 dB | fs | extracted | met |
| Gain, 300 mismatch samples | at least 0 dB | 4.69 dB | sf | extracted | met |
| Flatness, 300 mismatch samples | at most 3 dB | 0.52 dB | ss | extracted | met |
| Lowest input during the pulse | at least -0.5 V | -0.381 V | sf | extracted | met |
| Input above supply during the pulse | at most 0.5 V | 0.359 V | fs | extracted | met |
| Echo 600 ns after the pulse | within 1 dB | 0.31 dB | fs | extracted | met |
| SNR, 1 mV echo, 10 to 120 MHz | at least 18 dB | 24.4 dB | sf | extracted | met |
| Wake, gain within 1 dB | at most 1000 ns | 256 ns | fs | extracted | met |
| Supply power | at most 14 mW at tt | 9.04 mW | tt | extracted | met |
| Whole frame, echo gain | at least 0 dB | 3.30 dB (4.71 dB at tt) | fs | extracted | met |
| LNA loop phase margin | at least 45 deg | 109 deg | fs | extracted | met |
| Limiter loop phase margin | at least 45 deg | 58 deg | ss | extracted | met |
| Bias start-up ratio at 1 us | at least 0.95 | 1.000 | all | schematic | met |
| Model gain against the chain at 40 MHz | at most 0.5 dB | 0.027 dB | ss | model | met |
| Control logic testbench failures | 0 | 0 | | logic | met |
| Unknown outputs after reset | 0 | 0 | | logic | met |
| Routing violations | 0 | 0 | | logic | met |
| Slack, slow and fast corners, 5% derate | at least 0 ns | 0.33 ns, 0.51 ns | | logic | met |
| Highest node of the top level, follower and bias above the supply during the pulse | at most 0.7 V | 0.611 V | sf, 1.98 V, 0 C | extracted | met |
| Lowest node of the top level, follower and bias during the pulse | at least -0.7 V | -0.415 V | ss | extracted | met |
| Power-down current at 85 C (stretch) | at most 1 uA | 17.3 uA | ff | extracted | missed |
| Output impedance (stretch) | 45 to 55 ohm | 40.7 to 57.8 ohm | ff, sf | extracted | missed |
| Lowest voltage on the core's `in` port during the pulse | at least -0.5 V | -0.439 V | sf | extracted with wire resistance | met |
| Highest voltage on the core's `in` port above the supply | at most 0.5 V | 0.450 V | ss, 85 C | extracted with wire resistance | met |

The project's own rows hold the limiter over the specification's ranges: the echo error is
0.31 dB at worst over sf and fs at 1.62 and 1.98 V and 0 and 85 C, the clamps carry no more
than 0.0074 uA 600 ns after the pulse and see at most 1.92 V from drain to source, a pulse
with enable low stays within -0.41 V and vdd + 0.37 V, the parked levels stay within 0.12 V
of the enabled ones, and 30 mismatch samples at ss, 85 C keep the input within vdd + 0.39
V. The `stress` bench saves every node of the top level, the follower and the bias through
the pulse, and its rows (the two above) hold every one of them within a diode drop (0.7 V)
of the rails at the five corners and at sf and fs, 1.98 V, 0 and 85 C. The follower's n
gate `gn` sets the highest node. A pass device on its coupling capacitor stops following
the LNA output a threshold below vdd, which holds `gn` at most 0.61 V above the supply.
`doc/crossings.md` has every block's shortest bench at the eleven crossings of supply,
temperature, process and passives, and `stress` at every process at 1.62 and 1.98 V and 0
and 85 C (`make crossings`, extracted core). Every row holds there except `power`, which
the specification sets at tt only and which reads 14.3 to 15.6 mW at 1.98 V on ff and fs.
The drawn core passes DRC, LVS and extraction in `signoff run signoff/etaclamp_core.toml`,
and all four planted faults (two in circuits, one in the layout, one in the logic) are
caught.

Both sign-off runs end in SIGNOFF PASS. The power-down current and the output impedance
miss their stretch rows. Two items stay open in `signoff/pending`, which CI prints:

- `limiter_technique`. The limiter is a pair of source-follower clamps whose gates rest on
  decoupled replica diodes, so each clamp turns on by itself once the input passes a rail,
  enabled or not, and two small restore followers on the LNA output take what is left after
  the pulse. The specification asks for large clamps switched by feedback inverters that
  sense the LNA output. In SKY130 that loop drives the clamps too late at the slow corners,
  holds 43 mA only bang-bang and fires the opposite clamp as it lets go. Three recorded
  attempts at it rang or latched, and the best held the input to -1.6 V and vdd + 1.0 V
  (`doc/design_notes.md`, "Why the specified limiter is out of reach"). The follower clamps
  cost input capacitance (0.44 to 0.50 pF for the limiter, against about 0.17 pF for a
  common-source pair) and the rests' current, most of the 9.1 to 17.3 uA drawn while
  disabled at 85 C.
- `review_drain_poly_current`. The drawn metal carries the clamp current at pulse rates up
  to 25.6 MHz, where the 3 um metal 2 stubs to the supply lanes reach their average rating
  (`release`, clamp currents of the schematic core, worst corner). Each clamp's drain poly, though, carries 1.25 mA per um at the
  43 mA peak, over the 0.5 mA per um up to which the kit states its resistor model valid,
  and the kit rates no average or rms current for the poly (`doc/datasheet.md`, "Pulse
  rate").

## Sign-off

The project needs the sign-off command `signoff` on the PATH, with ngspice, Yosys, Icarus
Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the SKY130 PDK under
`$PDK_ROOT`. `signoff run signoff/etaclamp.toml` runs every bench at every corner and holds
each figure to the locked rows in `signoff/etaclamp.limits.toml`, and `signoff run
signoff/etaclamp_core.toml` checks the drawn core's DRC, LVS and extraction with wire
resistance, and holds its pulse rows on that extraction. The last line of each run is the
verdict, and only SIGNOFF PASS is signed off. While a row of a check stands in
`signoff/pending` and fails, the verdict is SIGNOFF OPEN. The project's own open items,
under keys with no colon, are printed by CI with the pending list and judge no check.

## Use

On a fresh machine with the tools above:

    make frame    # the whole pulse-echo frame at tt, its figures and doc/plots/frame_tt.png
    make check    # the tests, the control-logic build and the whole sign-off run

The tests alone are `python3 -m pytest -q tests`. Other targets:

| Target | What it does |
|---|---|
| `make ctrl` | synthesises the control logic to kit cells for the analog benches |
| `make tables` | builds the gm/ID, delay and alpha tables under `build/tables/` |
| `make layout` | draws the core into `build/gds/` |
| `make plots` | the datasheet's gain, pulse and wake plots |
| `make model-records` | fits the model at the five corners and writes `doc/model_fit.md`, `doc/model_train.md` and `doc/model_snr.md` with their plots |
| `make noise-budget` | the noise at the load by source, `doc/noise_budget.md` |
| `make area` | the macro's estimated area, `doc/area_estimate.txt` |
| `make sweep-diode` | gain and SNR against the pulser diode capacitance, `doc/sweep_diode.txt` |
| `make crossings` | the shortest bench of every block at the eleven crossings of supply, temperature, process and passives, and `stress` at every process at 1.62 and 1.98 V and 0 and 85 C, `doc/crossings.md` |

CI runs `.ci/run`, which installs the Python packages, runs the tests, builds everything
and runs the sign-off on both configurations.

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file |
| `rtl/`, `flow/` | control logic, its synthesis to kit cells and its OpenROAD flow |
| `model/` | the Python model of the chain and its long records |
| `benches/` | ngspice and Icarus testbenches and the scripts that read their results |
| `sizing/` | gm/ID, delay and alpha sweeps |
| `layout/` | the gdstk script that draws `etaclamp_core` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |
| `tests/` | tests, with `cases/` written here and `fixtures/` taken from elsewhere |
