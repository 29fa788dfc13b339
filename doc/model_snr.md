# SNR against echo amplitude on the model

Every figure here comes from the Python model (`model/`), fitted by the `model` bench at each corner named (tt from `model_tt.json`, ss from `model_ss.json`, ff from `model_ff.json`, sf from `model_sf.json`, fs from `model_fs.json`), with `etaclamp_core` extracted. None is a transistor run.

The SNR is the SNR of the specification: the echo's peak at the load over the rms noise at the load from 10 to 120 MHz. The peak is the 40 MHz amplitude of a steady tone of the given EMF amplitude through the model, limiter included, so for small echoes it is |G(40 MHz)| times the amplitude. The noise is the model's density, fitted to the blocks' `.noise` runs, integrated over the band.

| Corner (model) | Gain at 40 MHz (dB) | Noise at the load (uV rms) | EMF-referred noise at 40 MHz (nV/rtHz) | SNR at 1 mV (dB) | Echo for 18 dB (uV) | 1 dB compression (mV) | SNR at 100 mV (dB) |
|---|---|---|---|---|---|---|---|
| tt | 5.00 | 83.6 | 4.44 | 26.6 | 373 | over 100 | 66.0 |
| ss | 5.14 | 90.8 | 4.84 | 26.0 | 399 | over 100 | 65.7 |
| ff | 4.00 | 80.3 | 4.77 | 25.9 | 403 | 84 | 64.7 |
| sf | 4.07 | 94.5 | 5.67 | 24.6 | 470 | over 100 | 63.9 |
| fs | 3.92 | 91.3 | 5.58 | 24.7 | 463 | 49 | 62.7 |

![Model SNR against echo amplitude](plots/model_snr.png)
