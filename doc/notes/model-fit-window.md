# Model fit over the whole sweep

The first model bench fitted Ib, Vc, Vs and Vd to the stage current over the whole sweep of input and output voltage, 0 to vdd on both, and took C from an admittance run at p1 at the ring's DC point with p3 held. It read +7.5% at tt. The fit followed the crest of the sweep, 19 uA at vin = vout = 1.2 V at tt, where the ring never goes, and left a fat tail below threshold (0.73 uA against 0.26 uA at vin = 0.3 V). The model's taps then swung only 0.31 to 0.58 V, against about 0.07 to 0.77 V on the macro's p1.

Fitting again over the box that the model's taps sweep brought tt to +3.5% and ss_cold to +3.0%, but ff_hot read +5.85%, and when the rounds started from the whole-grid fit the model did not oscillate at ff_hot at all. A ring on the raw DC table of stage 1 with the same C ran at +1.8%, +0.5% and +3.6%, so half of the error was in C. With p3 held, C at p1 rose by about 12 fF between 0.5 and 0.6 V as the next stage's NMOS went into triode, and it left out the gate-drain capacitance that a stage's falling input adds while its output rises.

The bench now starts from a box about the DC point, fits over the box that the model's taps sweep until it repeats (DR23), and takes C as the mean admittance of p1 across that box with p3 driven in antiphase at the mirrored level, with the buffer and the top level's wire loads on the mid-taps. The buffer's divide-by-two has two DC states, and with it free the admittance run found no operating point at ss_cold, so en_d is held low to keep the divider in reset. Single runs of the model bench then read +1.06%, +1.41% and +1.87% at tt, ss_cold and ff_hot, and +0.88% at tt after DR23 and DR24.
