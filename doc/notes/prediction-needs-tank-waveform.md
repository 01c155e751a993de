# Tuning prediction missed without the tank's waveform

The first prediction of the four bands at tt took the fixed capacitance from a small-signal AC run of the tank without its varactor (tank_fixed bench) and drove the varactor with a pure cosine at the VCO bench's peak amplitude. It missed the VCO bench by 12% in Kvco and 1.4% in frequency at the worst point, with the predicted curve too steep in every band. Driving the rest of the tank with a pure cosine changed this little, and at the crossing of ss with -40 °C at 1.71 V the Kvco error reached 34%.

A varactor driven by the VCO's own v(tank_p) in a transient gave the same fundamental capacitance as the library with harmonics, within 2%, and the fundamental currents of the varactor and of the rest of the tank summed to zero at the measured frequency. The miss came from the second and fourth harmonics of the single-ended tank voltage (up to 11% and 7% of the fundamental), which lower the varactor's effective capacitance near the mid-point and leave the rest of the tank 20 to 50 fF less capacitive than its AC value, by an amount that depends on tune.

The fix drives the tank without its varactor at its own waveform (tank_rest bench, fundamental and harmonics 2 to 5 from the VCO bench) to take its large-signal susceptance, and uses the same harmonics in the varactor's fundamental. The frequency itself is not taken from the VCO bench. On the same tank the errors fell to at most 2.9% in Kvco and 0.09% in frequency over tt, ss_hot, ff_cold and three crossings. The VCO bench must hand its waveform to the prediction for this, and without it the prediction falls back to a pure cosine at the peak amplitude.
