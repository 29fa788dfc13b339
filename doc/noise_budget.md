# Noise budget

Written by `make noise-budget` (2026-12-21) from `signoff sim signoff/etaclamp.toml noise_budget
--schematic` at the five corners. The core is simulated from its blocks' schematics, so
that the LNA and the limiter can be told apart. Each figure is the rms noise at the 50 ohm
load from 10 to 120 MHz, in uV, that the named devices make. The powers add up to the
total. Schematic figures.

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
