# SNR against echo amplitude on the model

Written by `make model-records`. Every figure here comes from the Python model (`model/`), fitted by the `model` bench at each corner named (tt from `model_tt.json`, ss from `model_ss.json`, ff from `model_ff.json`, sf from `model_sf.json`, fs from `model_fs.json`), with `etaclamp_core` extracted. None is a transistor run.

The SNR is the SNR of the specification: the echo's peak at the load over the rms noise at the load from 10 to 120 MHz. The peak is the 40 MHz amplitude of a steady tone of the given EMF amplitude through the model, limiter included, so for small echoes it is |G(40 MHz)| times the amplitude. The noise is the model's density, fitted to the blocks' `.noise` runs, integrated over the band.

| Corner (model) | Gain at 40 MHz (dB) | Noise at the load (uV rms) | EMF-referred noise at 40 MHz (nV/rtHz) | SNR at 1 mV (dB) | Echo for 18 dB (uV) | 1 dB compression (mV) | SNR at 100 mV (dB) |
|---|---|---|---|---|---|---|---|
| tt | 5.00 | 83.7 | 4.45 | 26.6 | 374 | over 100 | 66.0 |
| ss | 5.13 | 90.9 | 4.85 | 26.0 | 400 | over 100 | 65.7 |
| ff | 4.00 | 80.4 | 4.78 | 25.9 | 403 | 84 | 64.6 |
| sf | 4.07 | 94.6 | 5.68 | 24.6 | 470 | over 100 | 63.9 |
| fs | 3.91 | 91.4 | 5.58 | 24.7 | 463 | 49 | 62.7 |

![Model SNR against echo amplitude](plots/model_snr.png)
