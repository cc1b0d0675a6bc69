# bandgap: overshoot and slow settling after start-up

With a tail of two bias units (0.5 uA) and a 14u x 14u Miller capacitor, VBG overshot to 1.25 V after the start-up released and was still 2 to 4 mV high 5 us after PD fell. While the start-up holds x low, Mload charges VBG quickly, and x then climbs back to its operating point at only I_tail / Cc.

The tail is now four bias units (1.0 uA) and Cc is 7u x 7u. The phase margin stays above 100 degrees at tt, and VBG is within 0.5% about 1.5 us after PD falls with the bench bias.
