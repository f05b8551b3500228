.subckt pfd ref div track rst_n up dn tup tdn early inwin vdd vss

* input buffers, one per destination so that ref and div see matched paths
xbufr1 refp ref vdd vss sg13g2_buf_2
xbufd1 divp div vdd vss sg13g2_buf_2
xbufr2 refa ref vdd vss sg13g2_buf_1
xbufd2 diva div vdd vss sg13g2_buf_1
xbufr3 refw ref vdd vss sg13g2_buf_1
xbufd3 divw div vdd vss sg13g2_buf_1
xbufr4 refx ref vdd vss sg13g2_buf_1
xbufd4 divx div vdd vss sg13g2_buf_1 $ load match for xbufr4, output unused
cw1 refp vss 3f
cw2 divp vss 3f
cw3 refa vss 2f
cw4 diva vss 2f

* tristate detector
xtie one vdd vss sg13g2_tiehi
xflopu upq upq_n refp one resb vdd vss sg13g2_dfrbp_1
xflopd dnq dnq_n divp one resb vdd vss sg13g2_dfrbp_1
cw5 upq_n vss 2f
cw6 dnq_n vss 2f

* reset path, taken from q_n to save the output inverter of each flop
* the delay in the reset is the buffer on kill below, loaded by one inv_2, which sets the up and dn overlap to about 120 ps
xboth both upq_n dnq_n vdd vss sg13g2_nor2_2
xrstinv rst rst_n vdd vss sg13g2_inv_1
xresb resb both rst vdd vss sg13g2_nor2_2
xkill kill both vdd vss sg13g2_buf_1
xkillload kill_l kill vdd vss sg13g2_inv_2 $ load that brings the overlap over 100 ps at fast
cw7 resb vss 3f

* pump drive, cut once both flops are set, and off while tracking
* the kit flop takes about 240 ps from reset to q_n, so the outputs are cut by kill instead to keep the overlap short
xgateu up upq_n kill track vdd vss sg13g2_nor3_2
xgated dn dnq_n kill track vdd vss sg13g2_nor3_2

* early/late arbiter
* both nand2 cells take their clock on pin A, so the latch is symmetric and its offset is set by mismatch alone
xarbd arbd diva arbr vdd vss sg13g2_nand2_1
xarbr arbr refa arbd vdd vss sg13g2_nand2_1
xarbdl divwon arbd vdd vss sg13g2_inv_1
xarbrl refwon arbr vdd vss sg13g2_inv_1
cw8 arbd vss 1f
cw9 arbr vss 1f

* window delays of about 75 ps from rppd and cmim, which spread less over corners than gate delays
xwinbr refw_b refw vdd vss sg13g2_buf_1
xwinbd divw_b divw vdd vss sg13g2_buf_1
xwinrr refw_r refw vss rppd w=0.5e-6 l=6e-6 $ about 3.3 kohm
xwincr refw_r vss cap_cmim w=3e-6 l=3e-6 $ about 14 ff
xwinsr refw_d refw_r vdd vss sg13g2_buf_1
xwinrd divw_r divw vss rppd w=0.5e-6 l=6e-6
xwincd divw_r vss cap_cmim w=3e-6 l=3e-6
xwinsd divw_d divw_r vdd vss sg13g2_buf_1

* window arbiters: div before ref_d, and ref before div_d
xwa1 wa1 divw_b wb1 vdd vss sg13g2_nand2_1
xwb1 wb1 refw_d wa1 vdd vss sg13g2_nand2_1
xwa2 wa2 refw_b wb2 vdd vss sg13g2_nand2_1
xwb2 wb2 divw_d wa2 vdd vss sg13g2_nand2_1
xwl1 divin wa1 vdd vss sg13g2_inv_1
xwl1d wb1_l wb1 vdd vss sg13g2_inv_1
xwl2 refin wa2 vdd vss sg13g2_inv_1
xwl2d wb2_l wb2 vdd vss sg13g2_inv_1

* capture after every arbiter has settled
xcapdly refc refx vdd vss sg13g2_dlygate4sd3_1 $ about 0.5 ns after ref
xcape early early_n refc divwon rst_n vdd vss sg13g2_dfrbp_1
xcapw1 win1 win1_n refc divin rst_n vdd vss sg13g2_dfrbp_1
xcapw2 win2 win2_n refc refin rst_n vdd vss sg13g2_dfrbp_1
xinwin inwin win1 win2 vdd vss sg13g2_and2_1
xcapr refwon_q refwon_n refc refwon rst_n vdd vss sg13g2_dfrbp_1 $ load match for divwon

* tracking pulse from each reference edge, using early from the cycle before
* sd1 left a runt of about 50 ps that the and3 cells never passed, so tracking gave no charge
xpdly refx_p refx vdd vss sg13g2_dlygate4sd3_1 $ about 300 ps at the nor, 250 ps at tup and tdn
xpinv refx_n refx vdd vss sg13g2_inv_1
xpulse pulse refx_n refx_p vdd vss sg13g2_nor2_1
xtdn tdn pulse track early vdd vss sg13g2_and3_1
xtup tup pulse track early_n vdd vss sg13g2_and3_1

.ends pfd
