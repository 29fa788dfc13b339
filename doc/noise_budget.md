# Noise budget

Written by `make noise-budget` (2026-12-21) from `signoff sim signoff/etaclamp.toml noise_budget
--schematic` at the five corners. The core is simulated from its blocks' schematics, so
that the LNA and the limiter can be told apart. Each figure is the rms noise at the 50 ohm
load from 10 to 120 MHz, in uV, that the named devices make. The powers add up to the
total. Schematic figures.

| Source | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| LNA inverter and switches | 76.8 | 86.7 | 71.1 | 90.1 | 84.2 |
| LNA feedback resistor | 33.4 | 31.4 | 33.5 | 30.9 | 32.7 |
| Transducer, 30 kohm | 31.6 | 31.0 | 30.1 | 31.5 | 28.9 |
| Follower | 13.6 | 11.3 | 17.8 | 12.4 | 17.9 |
| Pulser resistor and diodes | 7.0 | 6.7 | 6.9 | 6.9 | 6.8 |
| Load, 50 ohm | 4.6 | 4.8 | 4.7 | 5.5 | 4.9 |
| Limiter | 6.0 | 5.3 | 10.7 | 5.2 | 18.3 |
| Control logic | 2.3 | 1.7 | 2.6 | 2.6 | 3.7 |
| Bias | 1.6 | 1.3 | 2.0 | 1.4 | 1.8 |
| Total | 91.2 | 98.4 | 87.2 | 101.6 | 98.7 |
