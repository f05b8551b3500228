# First injection in manual mode at code 512

In mode 2 the run state loaded the manual delay code from the DCODE register one cycle after it turned injection on, so the first injected edge used the code left from reset (512). The logic bench's manual_codes case saw dcode at 512 on entry to run. The code is now loaded on the same edge that enters run, and dcode and inj_en reach the falling-edge register together.
