# Amplitude detector trip level

AMP_DET first tripped at 0.53 V differential peak with a 10 kOhm offset resistor,
above half the VCO swing. The rectifier followers sit in the substrate, so body
effect lets their common source rise by only about 0.6 of the gate amplitude, and
at small amplitudes the rise is nearly quadratic. Widening the followers to 8 um
brought the trip to 0.48 V.

Fix: the offset resistor was cut to about 3 kOhm (30 mV at 10 uA). The trip is
then 0.27 V at tt, 0.30 V at slow and 0.26 V at fast, between the divider's worst
minimum input and half the VCO swing at each corner.
