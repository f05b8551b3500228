# Overlap of up and dn

With the reset path taken through a delay cell to the RESET_B pins of the two sg13g2_dfrbp_1 flops, the up and dn overlap was 440 ps at tt. The kit flop needs about 200 ps from clock to Q and about 250 ps from RESET_B to Q, so the overlap could not come below 300 ps this way, and any mismatch between source and sink current acts over the whole overlap.

The outputs are now taken from Q_N and cut by kill, which is the nor of both Q_N outputs delayed by one sg13g2_buf_1. The flops still reset through RESET_B. Without the buffer the up and dn pulses at zero offset were runts. With the buffer alone the overlap was 90 ps at fast, so the buffer output also drives one sg13g2_inv_2 as a load. The pump bench then gives an overlap of 109 ps at fast, 141 ps at tt and 187 ps at slow.
