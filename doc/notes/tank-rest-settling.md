# Rest of the tank measured before the bank settled

The first tank_rest runs took the fundamental after 4 ns of drive. At ff_cold the prediction then scattered by up to 0.4% from band to band with no trend in tune. The switched nodes of the MIM bank settle through their bias resistors over about 10 ns under a large swing, so at 4 ns bands 2 and 3 read 9 and 14 fF away from their settled susceptance. The bench now settles for 15 ns, as the VCO bench does, and runs at 12 ns and 24 ns agree within 0.01 fF.
