* two-stage half-circuit of the amplifier with ideal stages
* Written out element by element, not generated, as the second simulation of the amplifier cascade test.
* Line values are the test's case values: 62.5 pH and 0.5 ohm a section, 15 fF of padding, 50 ohm and
* 100 pF of coupling. Both lines have half sections at each end, each section an inductor followed
* by its series resistor on an inner node.

* Source through z0 and the coupling capacitor
Vsource source 0 dc 0 ac 1
Rsource source couple 50
Ccouple couple base_0 100p

* Base line
Lbase_0 base_0 base_inner_0 31.25p
Rbase_0 base_inner_0 base_1 0.25
Lbase_1 base_1 base_inner_1 62.5p
Rbase_1 base_inner_1 base_2 0.5
Lbase_2 base_2 base_inner_2 31.25p
Rbase_2 base_inner_2 base_end 0.25

* Collector line, each tap padded by 15 fF
Lcollector_0 collector_back collector_inner_0 31.25p
Rcollector_0 collector_inner_0 collector_1 0.25
Lcollector_1 collector_1 collector_inner_1 62.5p
Rcollector_1 collector_inner_1 collector_2 0.5
Lcollector_2 collector_2 collector_inner_2 31.25p
Rcollector_2 collector_inner_2 out 0.25
Cpadding_1 collector_1 0 15f
Cpadding_2 collector_2 0 15f

* Terminations; the bias node and VCC are AC ground
Rbase_end base_end 0 50
Rcollector_back collector_back 0 50
Rout out 0 50

* Ideal stages: a positive base voltage draws current out of the collector tap
Cin_1 base_1 0 25f
Rin_1 base_1 0 1k
Gstage_1 collector_1 0 base_1 0 40m
Cout_1 collector_1 0 10f
Creverse_1 base_1 collector_1 2f

Cin_2 base_2 0 25f
Rin_2 base_2 0 1k
Gstage_2 collector_2 0 base_2 0 40m
Cout_2 collector_2 0 10f
Creverse_2 base_2 collector_2 2f

.control
set num_threads=1
set numdgt=12
ac lin 3 5g 150g
print vr(out) vi(out)
.endc

.end
