# Input IP3 set in the mixer, not by the IF swing

The model puts the receiver's IIP3 at -29.2 dBm at tt, -29.6 dBm at fast and -30.4 dBm at slow (model, CI run K of commit 0fcef12, drawn core extracted), so the stretch row model_iip3 (at least -30 dBm) is missed at slow. A two-tone run of the whole chain at tt with the extracted core (`make iip3-check`, recorded in doc/two_tone_tt.txt) (tones at 17.23 and 17.25 GHz, the third-order product at 10 MHz) gives -31.0 dBm, with the product rising at 2.95 dB/dB between -55 and -50 dBm a tone. The design review had expected the IF swing to set the IIP3, because the TIA's outputs can move only about 0.3 mA each and the IF clips from about -33 dBm at tt.

The model says otherwise. The LNA's own IIP3 is near -3 dBm, so the cascade is set by the conversion stage (mixer core and TIA), whose input IP3 is 0.120 V peak at the mixer input at tt. In a scratch copy of the conversion stage's testbench at tt, with the drawn core extracted and the cells of commit 0fcef12, we cut the TIA's feedback resistor from 2 to 1.4 kohm (and raised its capacitor to keep the pole): the stage's gain fell by 3.2 dB and its input IP3 stayed at 0.120 V. The compression is therefore ahead of the TIA, in the transconductor, bleed or quad, and the IF swing, about 0.9 V peak differential at clipping, is not reached near the IIP3. Trading the TIA's gain for linearity would lose gain and buy nothing.

No fix is in this release, because the row is a stretch row and gates nothing. The next step is the transconductor's degeneration (0.25 nH now), which sets the stage's linearity against its gain; the conversion gain has 8 dB of margin at its worst corner to give.
