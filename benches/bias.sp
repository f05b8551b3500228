* bias bench: unit current against rsil, start-up from a 0.5 ns supply ramp, output currents

* supplies from zero in 0.5 ns
vvdd vdd 0 pwl(0 0 0.5n {vdd})
vvcc vcc 0 pwl(0 0 0.5n {vcc})

* time points every 10 ps along the ramp, set by alter below
vgrid grid 0 pwl(0 0 1n 0)

xen en vdd 0 sg13g2_tiehi
xbias en ib_vtoi ib_cp ib_cml ib_ring ib_inj vdd vcc 0 bias

* unit collectors at 0.6 vcc, near the common emitters of the CML pairs
ecol col 0 vcc 0 0.6

* ring line: the one unit in vtoi, measured
vmr col cr 0
xqr cr ib_ring er 0 npn13G2 Nx=1
xrer er 0 0 rppd w=1e-6 l=3.62e-6
cwr ib_ring 0 20f

* cml line: 117 units over cmlbuf, divider, cml2cmos and spine, one measured
vmc col cc 0
xqc cc ib_cml ec 0 npn13G2 Nx=1
xrec ec 0 0 rppd w=1e-6 l=3.62e-6
xqcl col ib_cml ecl 0 npn13G2 Nx=1 m=116
xrecl ecl 0 0 rppd w=1e-6 l=3.62e-6 m=116
cwc ib_cml 0 50f

* injection line: the cascode bias unit, measured, and the 20 pulse units with their switch on
vmi col ci 0
xqi ci ib_inj ei 0 npn13G2 Nx=1
xrei ei 0 0 rppd w=1e-6 l=3.62e-6
xqil col ib_inj eil 0 npn13G2 Nx=1 m=20
xreil eil 0 0 rppd w=1e-6 l=3.62e-6 m=20
xcil ib_inj 0 cap_cmim w=15e-6 l=15e-6
cwi ib_inj 0 20f

* vtoi input: diode and the gates of its two copies
vmv ib_vtoi vi 0
xmvd vi vi 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=10
xmvg 0 vi 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=20
cwv ib_vtoi 0 20f

* pump input: diode over its switch copy, the gates of its copies and the hold capacitor
vmp ib_cp pi 0
xmpd pi pi ps 0 sg13_lv_nmos w=3u l=0.5u ng=1 m=1
xmps ps vdd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmpg 0 pi 0 0 sg13_lv_nmos w=3u l=0.5u ng=1 m=2
xmpt 0 pi 0 0 sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
xmpl 0 pi 0 0 sg13_lv_nmos w=0.2u l=1u ng=1 m=1
xcp pi 0 cap_cmim w=20e-6 l=20e-6
cwp ib_cp 0 20f

* rsil of the replica's geometry at 0.25 V, for its resistance at the corner
vrs rs 0 0.25
xrs rs 0 0 rsil w=0.5e-6 l=182.6e-6

* stored vectors
.save i(vmr) i(vmc) i(vmi) i(vmv) i(vmp) i(vrs) i(vvcc) i(vvdd) v(ib_ring) v(xbias.vt)

.control
* The step is held to 1/50 of the 0.5 ns ramp by forced time points along it, and to 50 ps
* after it, which resolves the 2% band of the start-up to well under a nanosecond. The run goes
* past 1 us, so that a cell that has not settled by then shows a start-up beyond the limit.
let index = vector(102)
let odd = index - 2*floor(index/2)
let points = 10p*floor(index/2)*(1 - odd)
alter @vgrid[pwl] = points
tran 10p 1.2u 0 50p uic

let iu_ring = i(vmr)
let iu_cml = i(vmc)
let iu_inj = i(vmi)
let ib_vtoi = i(vmv)
let ib_cp = i(vmp)
let r_rsil = 0.25/abs(i(vrs))

* final values
meas tran iu_ring_end avg iu_ring from=1.1u to=1.2u
meas tran iu_cml_end avg iu_cml from=1.1u to=1.2u
meas tran iu_inj_end avg iu_inj from=1.1u to=1.2u
meas tran ib_vtoi_end avg ib_vtoi from=1.1u to=1.2u
meas tran ib_cp_end avg ib_cp from=1.1u to=1.2u
meas tran r_rsil_end avg r_rsil from=1.1u to=1.2u
meas tran idd_end avg i(vvdd) from=1.1u to=1.2u
meas tran icc_end avg i(vvcc) from=1.1u to=1.2u
meas tran ring_line_end avg v(ib_ring) from=1.1u to=1.2u
meas tran vt_end avg v(xbias.vt) from=1.1u to=1.2u

* start-up: last exit from 2% of the final value, after the end of the ramp
let band_ring = abs(iu_ring/iu_ring_end - 1)
let band_cml = abs(iu_cml/iu_cml_end - 1)
let band_inj = abs(iu_inj/iu_inj_end - 1)
let band_vtoi = abs(ib_vtoi/ib_vtoi_end - 1)
let band_cp = abs(ib_cp/ib_cp_end - 1)
meas tran settle_ring when band_ring=0.02 cross=last
meas tran settle_cml when band_cml=0.02 cross=last
meas tran settle_inj when band_inj=0.02 cross=last
meas tran settle_vtoi when band_vtoi=0.02 cross=last
meas tran settle_cp when band_cp=0.02 cross=last
meas tran peak_ring max iu_ring

* figures
let ib_r_rsil_v = iu_ring_end*r_rsil_end
let r_rsil_ohm = r_rsil_end
let iu_ring_ua = iu_ring_end*1e6
let iu_cml_ua = iu_cml_end*1e6
let iu_inj_ua = iu_inj_end*1e6
let ib_vtoi_ua = ib_vtoi_end*1e6
let ib_cp_ua = ib_cp_end*1e6
let startup_ring_ns = (settle_ring - 0.5n)*1e9
let startup_cml_ns = (settle_cml - 0.5n)*1e9
let startup_inj_ns = (settle_inj - 0.5n)*1e9
let startup_vtoi_ns = (settle_vtoi - 0.5n)*1e9
let startup_cp_ns = (settle_cp - 0.5n)*1e9
let startup_ns = startup_ring_ns
if startup_cml_ns > startup_ns
  let startup_ns = startup_cml_ns
end
if startup_inj_ns > startup_ns
  let startup_ns = startup_inj_ns
end
if startup_vtoi_ns > startup_ns
  let startup_ns = startup_vtoi_ns
end
if startup_cp_ns > startup_ns
  let startup_ns = startup_cp_ns
end
let overshoot_ring_pct = 100*(peak_ring/iu_ring_end - 1)
let ring_line_v = ring_line_end
let vt_v = vt_end
let idd_ua = -idd_end*1e6
let icc_ua = -icc_end*1e6
echo "ib_r_rsil_v = $&ib_r_rsil_v"
echo "r_rsil_ohm = $&r_rsil_ohm"
echo "startup_ns = $&startup_ns"
echo "startup_ring_ns = $&startup_ring_ns"
echo "startup_cml_ns = $&startup_cml_ns"
echo "startup_inj_ns = $&startup_inj_ns"
echo "startup_vtoi_ns = $&startup_vtoi_ns"
echo "startup_cp_ns = $&startup_cp_ns"
echo "overshoot_ring_pct = $&overshoot_ring_pct"
echo "iu_ring_ua = $&iu_ring_ua"
echo "iu_cml_ua = $&iu_cml_ua"
echo "iu_inj_ua = $&iu_inj_ua"
echo "ib_vtoi_ua = $&ib_vtoi_ua"
echo "ib_cp_ua = $&ib_cp_ua"
echo "ring_line_v = $&ring_line_v"
echo "vt_v = $&vt_v"
echo "idd_ua = $&idd_ua"
echo "icc_ua = $&icc_ua"
rusage all
.endc
.end
