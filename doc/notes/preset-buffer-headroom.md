# Preset buffer offset at the high tap

At ss_hot the buffer put tune 6 mV above the 1.26 V tap. The first stage's output sat at vdd less the source-gate voltage of a pfet_01v8, about 0.76 V, so the lvt input device on the tap had its drain below its gate by more than a threshold and left saturation.

The first-stage loads and the output device are pfet_01v8_lvt, which lifts that node to about 1.2 V, and the loads were scaled to the output device's current density. The offset is under 0.4 mV at every corner run.
