# Model fault that did not move the model

The first fault for the model typed stage 3's capacitor length as 13.8 um where 15.8 um is meant, in the layout script and the schematic. DRC and LVS passed, but the macro ran only 3.9% faster and the model bench read -2.8% at tt, -2.6% at ss_cold and -2.0% at ff_hot, so model_freq still passed. The faults run also stopped on the pending row of model_freq, which had to go once the row was met.

A length of 5.8 um moved the macro to 1.271 MHz and the bench to -21.0% at tt. The design review of the bench then showed that a slip in stage 3 moves no figure of the model itself, because the bench forces p3 and never sees that stage's capacitor (DR22). The slip now sits in stage 1, the stage that the bench characterises, and the model's C falls from 424.7 to 185.6 fF, its frequency rises from 1.002 to 2.293 MHz and the error reads +80.5% at tt (`signoff sim signoff/wadosc.toml model --corner tt` on a patched copy).

A shorter capacitor moves its top-plate contact too, because the TopMetal1 pad sits at the capacitor's centre. The patch places the pad from the length of the stage's own capacitor, so LVS stays clean.
