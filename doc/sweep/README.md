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

The five cards, from `make sweep` (code 11 at every corner, 35-unit DAC reference):

| Corner | gm | Isat | ro | p | Cinp | Cinn | Cout | White noise | Flicker corner |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 47.9 uS | 14.11 uA | 3.43 Mohm | 13.63 MHz | 223 fF | 220 fF | 17.9 fF | 2.21 pA/rtHz | 11.0 kHz |
| ss_1v62_m40 | 55.4 uS | 11.11 uA | 3.02 Mohm | 13.81 MHz | 252 fF | 222 fF | 18.8 fF | 2.06 pA/rtHz | 12.5 kHz |
| ss_1v62_85 | 41.8 uS | 13.87 uA | 3.60 Mohm | 12.06 MHz | 226 fF | 218 fF | 19.8 fF | 2.28 pA/rtHz | 9.6 kHz |
| ff_1v98_m40 | 58.3 uS | 13.24 uA | 3.03 Mohm | 15.85 MHz | 224 fF | 222 fF | 16.1 fF | 2.13 pA/rtHz | 13.0 kHz |
| ff_1v98_85 | 43.4 uS | 15.42 uA | 3.69 Mohm | 12.89 MHz | 218 fF | 217 fF | 16.9 fF | 2.34 pA/rtHz | 10.0 kHz |

The model biquad against the transistor biquad at the same code:

| Corner | f-3dB, transistors | f-3dB, model | Error | Mirror Q rise | THD at 200 mVpp | -40 dBc at | Dynamic range |
|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 1.109 MHz | 1.104 MHz | 0.44% | 8.4% | -41.2 dBc | 214 mVpp | 59.8 dB |
| ss_1v62_m40 | 1.149 MHz | 1.136 MHz | 1.13% | 8.6% | -33.8 dBc | 135 mVpp | 57.7 dB |
| ss_1v62_85 | 0.856 MHz | 0.851 MHz | 0.65% | 7.4% | -41.3 dBc | 215 mVpp | 58.4 dB |
| ff_1v98_m40 | 1.540 MHz | 1.531 MHz | 0.54% | 9.9% | -39.4 dBc | 194 mVpp | 61.3 dB |
| ff_1v98_85 | 1.141 MHz | 1.135 MHz | 0.52% | 9.1% | -44.7 dBc | 261 mVpp | 60.2 dB |

Code 11 is not the calibrated code at any corner, so f-3dB sits away from 1 MHz. The dynamic range is the input amplitude (rms) at -40 dBc over the output noise from 10 kHz to 1 MHz divided by the model's gain at 10 kHz. The mirror Q rise compares the model biquad with the fitted p against the same biquad with p moved out by a factor of 1000.

THD at 200 mVpp misses -40 dBc at ss_1v62_m40 and ff_1v98_m40, and the CSV records 27 misses out of 60 points, every one at 150 mVpp or more. At ss_1v62_m40 the mirror node of each transconductor sits near 0.40 V, so the input pair is close to triode. Its card has the lowest Isat, and the model's offset (vref of 0.32 V against vcm of 0.82 V) adds a second harmonic. The transistor biquad at 200 mVpp was compared on revision 2 only (-40.3 dBc at tt_1v80_27, -33.2 dBc at ss_1v62_m40 and -38.9 dBc at ff_1v98_m40 at that code 11), and not rerun.
