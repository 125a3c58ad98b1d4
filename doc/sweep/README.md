# Model sweeps

The files in this folder come from the Verilog-A transconductor (models/hortune_gm.va) placed five times in the biquad, as G1 to G4 and the next stage on vout, with the kit's MIM units for C1 and C2. Each corner has its own card, which the model bench (benches/run_model.py) fits from hortune_ota at code 11. The card holds gm, Isat of the tanh transfer, ro, the mirror pole p, the input and output capacitances and the white and flicker terms of the output current noise.

## Regenerating

You run the whole set with `make sweep`. It runs the model bench at the five corners into build/model/sweep with `signoff sim`, then scripts/model_sweep.py takes each corner's card from there and writes the four files below. The script refuses a plot over 150 kB. Each file names the script in its first line or in its footer.

| File | Contents |
|---|---|
| thd_amplitude.csv | THD at 200 kHz for 20 to 500 mVpp at each corner, with the -40 dBc limit and `met` or `miss` on every row |
| thd_amplitude.png | the same data against amplitude |
| spectrum_100mvpp.csv | output spectrum at 100 mVpp, 64 periods of 200 kHz (3.125 kHz bins up to 3 MHz), in dBc |
| spectrum_100mvpp.png | the same spectra, one panel for each corner |

Each THD point has 3 periods to settle and a coherent FFT over the next 5 periods, as in the bench. The spectrum holds no noise, since it comes from a transient, so its floor lies far below the harmonics.

## Results

The five cards, from `make sweep` on the pair of w=5 l=5 (code 11 at every corner, mirror w=20 l=1.5, vcm 0.83 V, bias from the extracted DAC):

| Corner | gm | Isat | ro | p | Cinp | Cinn | Cout | White noise | Flicker corner |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 48.7 uS | 14.47 uA | 2.53 Mohm | 26.59 MHz | 85 fF | 84 fF | 13.6 fF | 2.24 pA/rtHz | 19.4 kHz |
| ss_1v62_m40 | 57.4 uS | 11.71 uA | 2.17 Mohm | 27.85 MHz | 95 fF | 85 fF | 14.3 fF | 2.10 pA/rtHz | 22.0 kHz |
| ss_1v62_85 | 42.0 uS | 14.30 uA | 2.68 Mohm | 23.46 MHz | 86 fF | 83 fF | 15.0 fF | 2.30 pA/rtHz | 17.1 kHz |
| ff_1v98_m40 | 60.1 uS | 13.53 uA | 2.22 Mohm | 31.09 MHz | 86 fF | 85 fF | 12.2 fF | 2.17 pA/rtHz | 22.7 kHz |
| ff_1v98_85 | 43.6 uS | 15.71 uA | 2.80 Mohm | 25.05 MHz | 83 fF | 83 fF | 12.7 fF | 2.36 pA/rtHz | 17.6 kHz |

The model biquad against the transistor biquad at the same code:

| Corner | f-3dB, transistors | f-3dB, model | Error | Doublet's Q rise | THD at 200 mVpp | -40 dBc at | Dynamic range |
|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 1.139 MHz | 1.138 MHz | 0.09% | 4.6% | -41.8 dBc | 222 mVpp | 60.2 dB |
| ss_1v62_m40 | 1.197 MHz | 1.193 MHz | 0.33% | 4.6% | -34.1 dBc | 135 mVpp | 57.8 dB |
| ss_1v62_85 | 0.870 MHz | 0.868 MHz | 0.20% | 4.0% | -41.9 dBc | 224 mVpp | 58.6 dB |
| ff_1v98_m40 | 1.601 MHz | 1.599 MHz | 0.12% | 5.4% | -39.9 dBc | 199 mVpp | 61.6 dB |
| ff_1v98_85 | 1.157 MHz | 1.156 MHz | 0.11% | 4.9% | -45.3 dBc | 271 mVpp | 60.5 dB |

Code 11 is not the calibrated code at any corner, so f-3dB sits away from 1 MHz. The dynamic range is the input amplitude (rms) at -40 dBc over the output noise from 10 kHz to 1 MHz divided by the model's gain at 10 kHz. The doublet's Q rise compares the model biquad with the fitted p against the same biquad with p moved out by a factor of 1000; p holds the mirror pole and the lag of the input pair's channel.

THD at 200 mVpp misses -40 dBc at ss_1v62_m40 and ff_1v98_m40, and the CSV records 27 misses out of 60 points, every one at 150 mVpp or more. At ss_1v62_m40 the card has the lowest Isat, since the calibration asks for the least current for a given gm at the cold corners, and the model's offset (vref against vcm) adds a second harmonic. The model has no headroom limits: the transistor thd bench at 200 mVpp and the calibrated code (`signoff run signoff/hortune.toml`, row thd_200mvpp) reads -34.3 dBc at ss_1v62_m40 and -31.5 dBc at ff_1v98_m40, lower than the model there.
