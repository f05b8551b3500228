# Missing-reference watch too slow in fallback

The first watch toggled its heartbeat every 16 reference cycles and declared the reference missing after 24 quiet div4 cycles, which is about 0.8 us near lock. In fallback the detector's down output stays on once the reference stops, so the pump discharges vint until hold. In the logic bench's reference_stopped_fallback case hold came 857 ns after the last edge, with vint already 166 mV lower.

Near lock div4 always runs at f_ref/4 (32 ns), whatever n is, and the watch only matters there. The heartbeat now toggles every 8 reference cycles (64 ns levels, each seen by at least one div4 edge), and 6 quiet div4 cycles declare the reference missing. Hold then came 254 ns after the last edge with vint 46.4 mV lower (runs/logic.txt). A level can be missed far from lock, during the band search, where the resulting hold does nothing under preset.
