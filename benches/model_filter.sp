Kilquad model bench: R1, C1 and C2 of the loop filter from its admittances

* model_filter_params.sp holds the corner and the cells
.include model_filter_params.sp

* Two copies of kq_filter at the loop's mid voltage. The first is driven on vtune with vc1
* held, which gives 1/R1 + jwC2, the second on vc1 with vtune held, which gives 1/R1 + jwC1.
* The route loads of kq_pll are left out, since they belong to the routes.
vdrive_a vtune_a 0 dc 1.2 ac 1
vhold_a vc1_a 0 dc 1.2
xfilter_a vtune_a vc1_a 0 kq_filter

vhold_b vtune_b 0 dc 1.2
vdrive_b vc1_b 0 dc 1.2 ac 1
xfilter_b vtune_b vc1_b 0 kq_filter

.control
set num_threads=1

* from near the filter zero to the loop bandwidth, so a distributed part shows as a spread
ac lin 10 0.4meg 4meg
let ya = -i(vdrive_a)
let yb = -i(vdrive_b)
wrdata filter_ac.txt real(ya) imag(ya) real(yb) imag(yb)
.endc
.end
