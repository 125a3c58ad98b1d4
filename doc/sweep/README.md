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

The five cards, from `make sweep` on revision 5 (code 11 at every corner, mirror w=20 l=1.5, vcm 0.83 V, bias from the extracted DAC):

| Corner | gm | Isat | ro | p | Cinp | Cinn | Cout | White noise | Flicker corner |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 48.7 uS | 14.62 uA | 3.08 Mohm | 17.67 MHz | 222 fF | 220 fF | 16.1 fF | 2.24 pA/rtHz | 15.9 kHz |
| ss_1v62_m40 | 56.7 uS | 11.69 uA | 2.70 Mohm | 17.83 MHz | 250 fF | 222 fF | 16.8 fF | 2.09 pA/rtHz | 18.3 kHz |
| ss_1v62_85 | 42.4 uS | 14.48 uA | 3.16 Mohm | 15.50 MHz | 225 fF | 218 fF | 17.7 fF | 2.31 pA/rtHz | 13.8 kHz |
| ff_1v98_m40 | 59.2 uS | 13.68 uA | 2.77 Mohm | 20.75 MHz | 224 fF | 222 fF | 14.5 fF | 2.16 pA/rtHz | 19.1 kHz |
| ff_1v98_85 | 43.9 uS | 15.84 uA | 3.33 Mohm | 16.57 MHz | 217 fF | 217 fF | 15.2 fF | 2.36 pA/rtHz | 14.3 kHz |

The model biquad against the transistor biquad at the same code:

| Corner | f-3dB, transistors | f-3dB, model | Error | Mirror Q rise | THD at 200 mVpp | -40 dBc at | Dynamic range |
|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 1.111 MHz | 1.107 MHz | 0.32% | 6.6% | -41.8 dBc | 221 mVpp | 60.1 dB |
| ss_1v62_m40 | 1.160 MHz | 1.148 MHz | 1.01% | 6.8% | -34.4 dBc | 140 mVpp | 58.0 dB |
| ss_1v62_85 | 0.860 MHz | 0.855 MHz | 0.57% | 5.9% | -41.9 dBc | 223 mVpp | 58.7 dB |
| ff_1v98_m40 | 1.539 MHz | 1.533 MHz | 0.37% | 7.7% | -39.9 dBc | 199 mVpp | 61.5 dB |
| ff_1v98_85 | 1.138 MHz | 1.133 MHz | 0.37% | 7.2% | -45.1 dBc | 267 mVpp | 60.4 dB |

Code 11 is not the calibrated code at any corner, so f-3dB sits away from 1 MHz. The dynamic range is the input amplitude (rms) at -40 dBc over the output noise from 10 kHz to 1 MHz divided by the model's gain at 10 kHz. The mirror Q rise compares the model biquad with the fitted p against the same biquad with p moved out by a factor of 1000.

THD at 200 mVpp misses -40 dBc at ss_1v62_m40 and ff_1v98_m40, and the CSV records 27 misses out of 60 points, every one at 150 mVpp or more. At ss_1v62_m40 the card has the lowest Isat, since the calibration asks for the least current for a given gm at the cold corners, and the model's offset (vref against vcm) adds a second harmonic. The model has no headroom limits: the transistor thd bench at 200 mVpp and the calibrated code (`signoff run signoff/hortune.toml`, row thd_200mvpp) reads -33.8 dBc at ss_1v62_m40 and -31.2 dBc at ff_1v98_m40, lower than the model there.
