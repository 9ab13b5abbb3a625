* Kilquad behavioural loop at N = 32 from a 0.3 ns phase step

.param fref=125e6 ratio=32 kvco=350e6 fcenter=4.0e9 vcenter=1.2
.param code=32 unit=3.125e-6 icp={code*unit}
.param r1=14k c1=28p c2={c1/30}
.param tref=1n edge=50p step=0.3n width=0.0178

* B expressions take parameters by name only, because numparam pastes {a+b} in without
* brackets and time-{a+b} then reads as time-a+b
.param tfb={tref+edge/2+step} fdiv={fcenter/ratio} gain={kvco/ratio}

* reference, 125 MHz with 50 ps edges
Vref refsrc 0 PULSE(0 1.2 {tref} {edge} {edge} {0.5/fref-edge} {1/fref})
Rref refsrc ref 100
Cref ref 0 100f

* ring and divide-by-32 as one phase integrator
* The phase node holds only the deviation of the divided clock, in cycles, to keep it small
* against reltol. The free-running part comes from time itself, and width gives 50 ps edges.
Bring 0 phase I=gain*(v(vtune)-vcenter)
Cphase phase 0 1
Bdiv fbsrc 0 V=0.6 + 0.6*tanh(sin(2*pi*(fdiv*(time-tfb) + v(phase)))/width)
Rfb fbsrc fb 100
Cfb fb 0 100f

* tri-state detector, 250 ps up and dn overlap in lock
* The bridges read steep copies of ref and fb behind 1 ps RCs, which forces short steps at
* every edge. Read directly, the edges land on the 20 ps step grid and leave a dead zone.
Bref_sense refsharp 0 V=0.6 + 0.6*tanh((v(ref)-0.6)/0.01)
Rref_sense refsharp refsense 100
Cref_sense refsense 0 10f
Bfb_sense fbsharp 0 V=0.6 + 0.6*tanh((v(fb)-0.6)/0.01)
Rfb_sense fbsharp fbsense 100
Cfb_sense fbsense 0 10f
Aref [refsense] [refd] edge_in
Afb [fbsense] [fbd] edge_in
Ahigh high tie_high
Aup high refd null reset up upb pfd_flop
Adn high fbd null reset dn dnb pfd_flop
Areset [up dn] reset reset_gate
.model edge_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model tie_high d_pullup(load=1f)
.model pfd_flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p ic=0)
.model reset_gate d_and(rise_delay=229p fall_delay=20p)

* pump switched by the detector
Adrive [up dn] [upswitch dnswitch] pump_drive
.model pump_drive dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
Bpump 0 vtune I=icp*(v(upswitch)-v(dnswitch))

* filter
R1 vtune vc1 {r1}
C1 vc1 0 {c1}
C2 vtune 0 {c2}

.ic v(vtune)={vcenter} v(vc1)={vcenter} v(phase)=0
.options method=trap
.tran 10p 4u 0 20p uic

.control
set num_threads=1
run
wrdata loop_behavioural.txt v(ref) v(fb) v(vtune) v(upswitch) v(dnswitch)
quit
.endc

.end
