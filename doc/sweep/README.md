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

The five cards, from `make sweep` (code 11 at every corner):

| Corner | gm | Isat | ro | p | Cinp | Cinn | Cout | White noise | Flicker corner |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 45.5 uS | 12.65 uA | 3.66 Mohm | 12.91 MHz | 221 fF | 218 fF | 17.9 fF | 2.14 pA/rtHz | 10.1 kHz |
| ss_1v62_m40 | 51.7 uS | 9.90 uA | 3.28 Mohm | 12.94 MHz | 248 fF | 221 fF | 18.8 fF | 1.97 pA/rtHz | 11.2 kHz |
| ss_1v62_85 | 39.5 uS | 12.51 uA | 3.88 Mohm | 11.41 MHz | 223 fF | 216 fF | 19.7 fF | 2.20 pA/rtHz | 8.7 kHz |
| ff_1v98_m40 | 55.6 uS | 11.99 uA | 3.20 Mohm | 15.09 MHz | 223 fF | 221 fF | 16.1 fF | 2.07 pA/rtHz | 12.1 kHz |
| ff_1v98_85 | 41.8 uS | 14.15 uA | 3.89 Mohm | 12.37 MHz | 216 fF | 216 fF | 16.9 fF | 2.28 pA/rtHz | 9.3 kHz |

The model biquad against the transistor biquad at the same code:

| Corner | f-3dB, transistors | f-3dB, model | Error | Mirror Q rise | THD at 200 mVpp | -40 dBc at | Dynamic range |
|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 1.053 MHz | 1.048 MHz | 0.52% | 8.5% | -39.8 dBc | 198 mVpp | 58.9 dB |
| ss_1v62_m40 | 1.073 MHz | 1.060 MHz | 1.21% | 8.6% | -32.5 dBc | 125 mVpp | 56.8 dB |
| ss_1v62_85 | 0.811 MHz | 0.805 MHz | 0.70% | 7.5% | -40.1 dBc | 201 mVpp | 57.6 dB |
| ff_1v98_m40 | 1.470 MHz | 1.461 MHz | 0.63% | 9.9% | -38.1 dBc | 180 mVpp | 60.4 dB |
| ff_1v98_85 | 1.099 MHz | 1.092 MHz | 0.60% | 9.1% | -43.5 dBc | 244 mVpp | 59.5 dB |

Code 11 is the calibrated code at tt_1v80_27 and ss_1v62_m40 only, so f-3dB sits away from 1 MHz at the other corners. The dynamic range is the input amplitude (rms) at -40 dBc over the output noise from 10 kHz to 1 MHz divided by the model's gain at 10 kHz. The mirror Q rise compares the model biquad with the fitted p against the same biquad with p moved out by a factor of 1000.

THD at 200 mVpp misses -40 dBc at tt_1v80_27, ss_1v62_m40 and ff_1v98_m40, and the CSV records 29 misses out of 60 points, every one at 150 mVpp or more. The transistor biquad at code 11 gives a similar THD at 200 mVpp (-40.3 dBc at tt_1v80_27, -33.2 dBc at ss_1v62_m40 and -38.9 dBc at ff_1v98_m40), so the misses belong to the circuit and not to the fit. At ss_1v62_m40 the mirror node of each transconductor sits at 0.40 V, so the input pair is close to triode. Its card has the lowest Isat, and the model's offset (vref of 0.33 V against vcm of 0.82 V) adds a second harmonic at -47 dBc at 100 mVpp.
