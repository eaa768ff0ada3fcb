* devleak: off current of nfet_01v8 and pfet_01v8 against gate length

* nfet, drain at vdd, gate, source and bulk at 0
vdn015 dn015 0 {vdd}
vdn025 dn025 0 {vdd}
vdn035 dn035 0 {vdd}
vdn050 dn050 0 {vdd}
xn015 dn015 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn025 dn025 0 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn035 dn035 0 0 0 sky130_fd_pr__nfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn050 dn050 0 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pfet, source, gate and bulk at vdd, drain at 0 through an ammeter
vsup sup 0 {vdd}
vdp015 dp015 0 0
vdp025 dp025 0 0
vdp035 dp035 0 0
vdp050 dp050 0 0
xp015 dp015 sup sup sup sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp025 dp025 sup sup sup sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp035 dp035 sup sup sup sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp050 dp050 sup sup sup sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
op

* report nA per um of width, W = 1 um
let n015 = -i(vdn015)*1e9
let n025 = -i(vdn025)*1e9
let n035 = -i(vdn035)*1e9
let n050 = -i(vdn050)*1e9
let p015 = i(vdp015)*1e9
let p025 = i(vdp025)*1e9
let p035 = i(vdp035)*1e9
let p050 = i(vdp050)*1e9
echo "ioff_n_l015_na_per_um = $&n015"
echo "ioff_n_l025_na_per_um = $&n025"
echo "ioff_n_l035_na_per_um = $&n035"
echo "ioff_n_l050_na_per_um = $&n050"
echo "ioff_p_l015_na_per_um = $&p015"
echo "ioff_p_l025_na_per_um = $&p025"
echo "ioff_p_l035_na_per_um = $&p035"
echo "ioff_p_l050_na_per_um = $&p050"
shell python3 $ROOT/measure/cpu.py
.endc
.end
