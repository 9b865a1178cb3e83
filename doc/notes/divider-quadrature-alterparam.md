# Quadrature bench: alterparam drops its second assignment

The quadrature bench runs its three frequencies in one ngspice run, so that every
frequency sees the same mismatch sample, and changes the drive between runs with
alterparam and reset. The first run at tt gave a pin swing of 657 mV at 4.0 GHz and
501 mV at 4.1 GHz against drives of 855 and 881 mV. The equivalent tank was still
tuned to 3.9 GHz.

ngspice-45 takes only the first assignment of an `alterparam` line and ignores the
rest without a message. A line `alterparam pa=2 pb=3` followed by `reset` changed pa
alone in a two-source check deck. Only the frequency moved, while the swing, the
source resistance and the tank capacitance kept their 3.9 GHz values.

Fix: every parameter gets its own `alterparam` line. The bench also fails when the
swing at the pins differs from the drive by more than 10 %, so that a tank left
detuned can no longer pass unseen.

The runs below are `signoff sim signoff/cml_div2.toml quadrature --corner tt
--samples 0` on the extracted layout, without mismatch.

| Frequency | Error, one line | Pin swing, one line | Error, fixed | Pin swing, fixed |
|---|---|---|---|---|
| 3.9 GHz | 0.248 deg | 812 mV | 0.248 deg | 812 mV |
| 4.0 GHz | 0.288 deg | 657 mV | 0.267 deg | 831 mV |
| 4.1 GHz | 0.298 deg | 501 mV | 0.271 deg | 855 mV |
