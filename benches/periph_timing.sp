* periph_timing: stage delays of the row decoder, read column and write column

vsupply vdd 0 {vdd}

* a read, a write, and two more reads
vrden rden_in 0 pwl(0 0 0.9n 0 1.0n {vdd} 10.2n {vdd} 10.3n 0 40.9n 0 41.0n {vdd} 50.2n {vdd} 50.3n 0
+ 60.9n 0 61.0n {vdd} 70.2n {vdd} 70.3n 0)
vwren wren_in 0 pwl(0 0 20.9n 0 21.0n {vdd} 30.2n {vdd} 30.3n 0)
* sense header enable: from RDEN's rise to 5.0 ns after its fall, as t8_ctrl makes it
vsen sen_in 0 pwl(0 0 0.9n 0 1.0n {vdd} 15.2n {vdd} 15.3n 0 40.9n 0 41.0n {vdd} 55.2n {vdd} 55.3n 0
+ 60.9n 0 61.0n {vdd} 75.2n {vdd} 75.3n 0)
vpch pch_in 0 pwl(0 0 0.9n 0 1.0n {vdd} 10.6n {vdd} 10.7n 0 20.9n 0 21.0n {vdd} 30.6n {vdd} 30.7n 0
+ 40.9n 0 41.0n {vdd} 50.6n {vdd} 50.7n 0 60.9n 0 61.0n {vdd} 70.6n {vdd} 70.7n 0)
* only the second read discharges the bitline
vport port_in 0 pwl(0 0 41.9n 0 42.0n {vdd} 50.2n {vdd} 50.3n 0)
vsae sae_in 0 pwl(0 0 4.9n 0 5.0n {vdd} 6.4n {vdd} 6.5n 0 44.9n 0 45.0n {vdd} 46.4n {vdd} 46.5n 0
+ 64.9n 0 65.0n {vdd} 66.4n {vdd} 66.5n 0)
* A1 rises between the write and the second read, which moves the access from word 5 to 7
va1 a1_in 0 pwl(0 0 34.9n 0 35.0n {vdd})
vhigh high_in 0 {vdd}
vlow low_in 0 0

* drive every input through a kit buffer
xbrden rden_in 0 0 vdd vdd RDEN sky130_fd_sc_hd__buf_4
xbwren wren_in 0 0 vdd vdd WREN sky130_fd_sc_hd__buf_4
xbpch pch_in 0 0 vdd vdd PCH_N sky130_fd_sc_hd__buf_8
xbsen sen_in 0 0 vdd vdd SEN sky130_fd_sc_hd__buf_4
xbport port_in 0 0 vdd vdd PORT sky130_fd_sc_hd__buf_2
xbsae sae_in 0 0 vdd vdd SAE sky130_fd_sc_hd__buf_8
xba1 a1_in 0 0 vdd vdd A1 sky130_fd_sc_hd__buf_2
xbhigh high_in 0 0 vdd vdd HIGH sky130_fd_sc_hd__buf_2
xblow low_in 0 0 vdd vdd LOW sky130_fd_sc_hd__buf_2

* row decoder at address 5
xrowdec HIGH A1 HIGH LOW LOW RDEN WREN RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWL16 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWL16 vdd 0 t8_rowdec

* row 5 loaded by 16 cells and 8 fF of wire (estimate), the other rows by capacitors
xrow0 WWL5 RWL5 vdd vdd vdd vdd 0 t8_cell
xrow1 WWL5 RWL5 vdd vdd vdd vdd 0 t8_cell
xrow2 WWL5 RWL5 vdd vdd vdd vdd 0 t8_cell
xrow3 WWL5 RWL5 vdd vdd vdd vdd 0 t8_cell
xrow4 WWL5 RWL5 vdd vdd vdd vdd 0 t8_cell
xrow5 WWL5 RWL5 vdd vdd vdd vdd 0 t8_cell
xrow6 WWL5 RWL5 vdd vdd vdd vdd 0 t8_cell
xrow7 WWL5 RWL5 vdd vdd vdd vdd 0 t8_cell
xrow8 WWL5 RWL5 vdd vdd vdd vdd 0 t8_cell
xrow9 WWL5 RWL5 vdd vdd vdd vdd 0 t8_cell
xrow10 WWL5 RWL5 vdd vdd vdd vdd 0 t8_cell
xrow11 WWL5 RWL5 vdd vdd vdd vdd 0 t8_cell
xrow12 WWL5 RWL5 vdd vdd vdd vdd 0 t8_cell
xrow13 WWL5 RWL5 vdd vdd vdd vdd 0 t8_cell
xrow14 WWL5 RWL5 vdd vdd vdd vdd 0 t8_cell
xrow15 WWL5 RWL5 vdd vdd vdd vdd 0 t8_cell
crwl5 RWL5 0 8f
cwwl5 WWL5 0 8f
crwl0 RWL0 0 35f
cwwl0 WWL0 0 43f
crwl1 RWL1 0 35f
cwwl1 WWL1 0 43f
crwl2 RWL2 0 35f
cwwl2 WWL2 0 43f
crwl3 RWL3 0 35f
cwwl3 WWL3 0 43f
crwl4 RWL4 0 35f
cwwl4 WWL4 0 43f
crwl6 RWL6 0 35f
cwwl6 WWL6 0 43f
crwl7 RWL7 0 35f
cwwl7 WWL7 0 43f
crwl8 RWL8 0 35f
cwwl8 WWL8 0 43f
crwl9 RWL9 0 35f
cwwl9 WWL9 0 43f
crwl10 RWL10 0 35f
cwwl10 WWL10 0 43f
crwl11 RWL11 0 35f
cwwl11 WWL11 0 43f
crwl12 RWL12 0 35f
cwwl12 WWL12 0 43f
crwl13 RWL13 0 35f
cwwl13 WWL13 0 43f
crwl14 RWL14 0 35f
cwwl14 WWL14 0 43f
crwl15 RWL15 0 35f
cwwl15 WWL15 0 43f
crwl16 RWL16 0 35f
cwwl16 WWL16 0 43f

* read column with a read port stand-in, Q into a kit flip-flop and 10 fF
xcolrd RBL PCH_N SAE SEN Q vdd 0 t8_colrd
crbl RBL 0 9.4f
xport RBL PORT rs 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdata rs HIGH 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xflop SAE Q 0 0 vdd vdd qflop sky130_fd_sc_hd__dfxtp_1
cq Q 0 10f
* SAE load of the other 15 columns
csae SAE 0 30f

* write column writing 0 into a column of 17 cells
xcolwr WBL WBLB LOW WREN PCH_N vdd 0 t8_colwr
xwcell0 0 0 WBL WBLB vdd vdd 0 t8_cell
xwcell1 0 0 WBL WBLB vdd vdd 0 t8_cell
xwcell2 0 0 WBL WBLB vdd vdd 0 t8_cell
xwcell3 0 0 WBL WBLB vdd vdd 0 t8_cell
xwcell4 0 0 WBL WBLB vdd vdd 0 t8_cell
xwcell5 0 0 WBL WBLB vdd vdd 0 t8_cell
xwcell6 0 0 WBL WBLB vdd vdd 0 t8_cell
xwcell7 0 0 WBL WBLB vdd vdd 0 t8_cell
xwcell8 0 0 WBL WBLB vdd vdd 0 t8_cell
xwcell9 0 0 WBL WBLB vdd vdd 0 t8_cell
xwcell10 0 0 WBL WBLB vdd vdd 0 t8_cell
xwcell11 0 0 WBL WBLB vdd vdd 0 t8_cell
xwcell12 0 0 WBL WBLB vdd vdd 0 t8_cell
xwcell13 0 0 WBL WBLB vdd vdd 0 t8_cell
xwcell14 0 0 WBL WBLB vdd vdd 0 t8_cell
xwcell15 0 0 WBL WBLB vdd vdd 0 t8_cell
xwcell16 0 0 WBL WBLB vdd vdd 0 t8_cell
cwbl WBL 0 9.4f
cwblb WBLB 0 9.4f

.control
set num_threads=1
save v(A1) v(xrowdec.PA1) v(xrowdec.PA3) v(RDEN) v(WREN) v(RWL5) v(WWL5) v(SAE) v(Q) v(WBL) v(vdd)
tran 5p 75n 0 20p
let half = 0.5*v(vdd)[0]
let tenth = 0.1*v(vdd)[0]

* A1 to the predecoder outputs, selecting and deselecting
meas tran t_sel trig v(A1) val=$&half rise=1 targ v(xrowdec.PA3) val=$&half rise=1
meas tran t_desel trig v(A1) val=$&half rise=1 targ v(xrowdec.PA1) val=$&half fall=1

* RDEN to read wordline, WREN to write wordline
meas tran t_rwl trig v(RDEN) val=$&half rise=1 targ v(RWL5) val=$&half rise=1
meas tran t_wwl trig v(WREN) val=$&half rise=1 targ v(WWL5) val=$&half rise=1

* SAE to Q, Q falling after the discharged read and rising after the next
meas tran t_qfall trig v(SAE) val=$&half rise=2 targ v(Q) val=$&half fall=1 td=40n
meas tran t_qrise trig v(SAE) val=$&half rise=3 targ v(Q) val=$&half rise=1 td=60n

* WREN to the write bitline at half and a tenth of the supply
meas tran t_wbl trig v(WREN) val=$&half rise=1 targ v(WBL) val=$&half fall=1
meas tran t_wbl_low trig v(WREN) val=$&half rise=1 targ v(WBL) val=$&tenth fall=1

let a_to_select_ps = t_sel*1e12
let a_to_deselect_ps = t_desel*1e12
let rden_to_rwl_ps = t_rwl*1e12
let wren_to_wwl_ps = t_wwl*1e12
let sae_to_q_fall_ps = t_qfall*1e12
let sae_to_q_rise_ps = t_qrise*1e12
let wren_to_wbl_ps = t_wbl*1e12
let wren_to_wbl_low_ps = t_wbl_low*1e12
print a_to_select_ps a_to_deselect_ps rden_to_rwl_ps wren_to_wwl_ps sae_to_q_fall_ps sae_to_q_rise_ps wren_to_wbl_ps wren_to_wbl_low_ps
shell python3 $ROOT/measure/cpu.py
.endc

.end
