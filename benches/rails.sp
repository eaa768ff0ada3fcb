* rails: inner nets of the read column, delay line and write column against the rails
* Typed out by scripts/gen_rails.py: edit the script, not this file.

.options klu

vsupply vdd 0 {vdd}

* read word 0, read word 1, then write both the other way, at 50 MHz
* The enables come as t8_ctrl makes them, with the read column's precharge off through
* the high phase of a read, the write column's through that of a write, and SEN held
* 5 ns after RDEN falls.
vrden rden_in 0 pwl(0 0 1.9n 0 2n {vdd} 10.2n {vdd} 10.3n 0 21.9n 0
+ 22n {vdd} 30.2n {vdd} 30.3n 0)
vpch pch_in 0 pwl(0 0 0.9n 0 1n {vdd} 10.6n {vdd} 10.7n 0 20.9n 0
+ 21n {vdd} 30.6n {vdd} 30.7n 0)
vpchw pchw_in 0 pwl(0 0 40.9n 0 41n {vdd} 50.6n {vdd} 50.7n 0 60.9n 0
+ 61n {vdd} 70.6n {vdd} 70.7n 0)
vsen sen_in 0 pwl(0 0 1.9n 0 2n {vdd} 15.2n {vdd} 15.3n 0 21.9n 0
+ 22n {vdd} 35.2n {vdd} 35.3n 0)
vwren wren_in 0 pwl(0 0 41.9n 0 42n {vdd} 50.2n {vdd} 50.3n 0 61.9n 0
+ 62n {vdd} 70.2n {vdd} 70.3n 0)
vrwl0 rwl0_in 0 pwl(0 0 2.4n 0 2.5n {vdd} 10.4n {vdd} 10.5n 0)
vrwl1 rwl1_in 0 pwl(0 0 22.4n 0 22.5n {vdd} 30.4n {vdd} 30.5n 0)
vwwl0 wwl0_in 0 pwl(0 0 42.4n 0 42.5n {vdd} 50.4n {vdd} 50.5n 0)
vwwl1 wwl1_in 0 pwl(0 0 62.4n 0 62.5n {vdd} 70.4n {vdd} 70.5n 0)
vwdata wdata_in 0 pwl(0 0 39.9n 0 40n {vdd} 59.9n {vdd} 60n 0)
vhigh high_in 0 {vdd}
vlow low_in 0 0

* drive every input through a kit buffer
xbrden rden_in 0 0 vdd vdd RDEN sky130_fd_sc_hd__buf_4
xbpch pch_in 0 0 vdd vdd PCH_N sky130_fd_sc_hd__buf_4
xbpchw pchw_in 0 0 vdd vdd PCH_WN sky130_fd_sc_hd__buf_4
xbsen sen_in 0 0 vdd vdd SEN sky130_fd_sc_hd__buf_4
xbwren wren_in 0 0 vdd vdd WREN sky130_fd_sc_hd__buf_4
xbrwl0 rwl0_in 0 0 vdd vdd RWL0 sky130_fd_sc_hd__buf_4
xbrwl1 rwl1_in 0 0 vdd vdd RWL1 sky130_fd_sc_hd__buf_4
xbwwl0 wwl0_in 0 0 vdd vdd WWL0 sky130_fd_sc_hd__buf_4
xbwwl1 wwl1_in 0 0 vdd vdd WWL1 sky130_fd_sc_hd__buf_4
xbwdata wdata_in 0 0 vdd vdd WDATA sky130_fd_sc_hd__buf_2
xbhigh high_in 0 0 vdd vdd HIGH sky130_fd_sc_hd__buf_2
xblow low_in 0 0 vdd vdd LOW sky130_fd_sc_hd__buf_2

* delay line at code 8, late enough at every corner for the bench's wordline
xsd RDEN LOW LOW LOW HIGH SAE vdd 0 t8_sdelay
* SAE load of the 15 other drawn columns: the local buffer's input, about 1.0 fF,
* and 2.13 fF of extracted strap each
csae SAE 0 47f

* read and write column on four cells, Q into a kit flip-flop and 10 fF
* Word 0 discharges the read bitline until it is written, word 1 the other way round.
xrd RBL PCH_N SAE SEN Q vdd 0 t8_colrd
xwr WBL WBLB WDATA WREN PCH_WN vdd 0 t8_colwr
xcell0 WWL0 RWL0 WBL WBLB RBL vdd 0 t8_cell
xcell1 WWL1 RWL1 WBL WBLB RBL vdd 0 t8_cell
xcell2 LOW LOW WBL WBLB RBL vdd 0 t8_cell
xcell3 LOW LOW WBL WBLB RBL vdd 0 t8_cell
crbl RBL 0 9.4f
cwbl WBL 0 9.4f
cwblb WBLB 0 9.4f
xflop SAE Q 0 0 vdd vdd qflop sky130_fd_sc_hd__dfxtp_1
cq Q 0 10f
.ic v(xcell0.QB)={vdd} v(xcell0.Q)=0 v(xcell1.QB)=0 v(xcell1.Q)={vdd}
.ic v(xcell2.QB)={vdd} v(xcell2.Q)=0 v(xcell3.QB)=0 v(xcell3.Q)={vdd}

.control
set num_threads=1

* every inner net of the three blocks, for measure/rails.py
save vdd Q xrd.KB xrd.MA xrd.MAB xrd.MF xrd.MI xrd.PCH xrd.SAEB xrd.SAEL xrd.SF xrd.SH xrd.SL
+ xrd.SLB xrd.SN xsd.CODEB0 xsd.CODEB1 xsd.CODEB2 xsd.CODEB3 xsd.DN0 xsd.DN1 xsd.DN2 xsd.DN3
+ xsd.DONE xsd.DONE_N xsd.DR xsd.EN1 xsd.EN10 xsd.EN11 xsd.EN13 xsd.EN14 xsd.EN15 xsd.EN2
+ xsd.EN3 xsd.EN5 xsd.EN6 xsd.EN7 xsd.EN9 xsd.ENB xsd.F1 xsd.F10 xsd.F11 xsd.F12 xsd.F13 xsd.F14
+ xsd.F15 xsd.F16 xsd.F17 xsd.F18 xsd.F19 xsd.F2 xsd.F20 xsd.F21 xsd.F22 xsd.F23 xsd.F24 xsd.F25
+ xsd.F26 xsd.F27 xsd.F28 xsd.F29 xsd.F3 xsd.F30 xsd.F4 xsd.F5 xsd.F6 xsd.F7 xsd.F8 xsd.F9
+ xsd.GO10 xsd.GO11 xsd.GO12 xsd.GO13 xsd.GO14 xsd.GO15 xsd.GO4 xsd.GO5 xsd.GO6 xsd.GO7 xsd.GO8
+ xsd.GO9 xsd.GOB10 xsd.GOB11 xsd.GOB12 xsd.GOB13 xsd.GOB14 xsd.GOB15 xsd.GOB4 xsd.GOB5 xsd.GOB6
+ xsd.GOB7 xsd.GOB8 xsd.GOB9 xsd.H1 xsd.H1B xsd.H3 xsd.H3B xsd.HIB0 xsd.HIB1 xsd.HIB2 xsd.HIB3
+ xsd.HIS0 xsd.HIS1 xsd.HIS2 xsd.HIS3 xsd.KD xsd.KU xsd.L1 xsd.L1B xsd.L3 xsd.L3B xsd.LOB0
+ xsd.LOB1 xsd.LOB2 xsd.LOB3 xsd.PICK0 xsd.PICK1 xsd.PICK10 xsd.PICK11 xsd.PICK12 xsd.PICK13
+ xsd.PICK14 xsd.PICK15 xsd.PICK2 xsd.PICK3 xsd.PICK4 xsd.PICK5 xsd.PICK6 xsd.PICK7 xsd.PICK8
+ xsd.PICK9 xsd.R1 xsd.R10 xsd.R11 xsd.R12 xsd.R13 xsd.R14 xsd.R15 xsd.R16 xsd.R17 xsd.R18
+ xsd.R19 xsd.R2 xsd.R20 xsd.R21 xsd.R22 xsd.R23 xsd.R24 xsd.R25 xsd.R26 xsd.R27 xsd.R28 xsd.R29
+ xsd.R3 xsd.R30 xsd.R4 xsd.R5 xsd.R6 xsd.R7 xsd.R8 xsd.R9 xsd.SAED xsd.SAEDD xsd.SE1 xsd.SE10
+ xsd.SE11 xsd.SE2 xsd.SE3 xsd.SE5 xsd.SE6 xsd.SE7 xsd.SE9 xsd.SEL xsd.SELB xsd.SEN xsd.SF1
+ xsd.SF10 xsd.SF11 xsd.SF12 xsd.SF13 xsd.SF14 xsd.SF15 xsd.SF16 xsd.SF17 xsd.SF18 xsd.SF19
+ xsd.SF2 xsd.SF20 xsd.SF21 xsd.SF22 xsd.SF23 xsd.SF24 xsd.SF25 xsd.SF26 xsd.SF27 xsd.SF28
+ xsd.SF29 xsd.SF3 xsd.SF30 xsd.SF4 xsd.SF5 xsd.SF6 xsd.SF7 xsd.SF8 xsd.SF9 xsd.SG10 xsd.SG11
+ xsd.SG12 xsd.SG13 xsd.SG14 xsd.SG15 xsd.SG4 xsd.SG5 xsd.SG6 xsd.SG7 xsd.SG8 xsd.SG9 xsd.SH3
+ xsd.SHI0 xsd.SHI1 xsd.SHI2 xsd.SHI3 xsd.SK0 xsd.SK1 xsd.SK10 xsd.SK11 xsd.SK12 xsd.SK13
+ xsd.SK14 xsd.SK15 xsd.SK2 xsd.SK3 xsd.SK4 xsd.SK5 xsd.SK6 xsd.SK7 xsd.SK8 xsd.SK9 xsd.SL3
+ xsd.SLO0 xsd.SLO1 xsd.SLO2 xsd.SLO3 xsd.SO1 xsd.SO2 xsd.SO3 xsd.SS1 xsd.SS2 xsd.SS3 xsd.START
+ xsd.STARTB xsd.SU xsd.SX10 xsd.SX11 xsd.SX13 xsd.SX14 xsd.SX15 xsd.SX5 xsd.SX6 xsd.SX7 xsd.SX9
+ xsd.TH1 xsd.TK0 xsd.TK1 xsd.TK10 xsd.TK11 xsd.TK12 xsd.TK13 xsd.TK14 xsd.TK15 xsd.TK2 xsd.TK3
+ xsd.TK4 xsd.TK5 xsd.TK6 xsd.TK7 xsd.TK8 xsd.TK9 xsd.TL1 xsd.X10 xsd.X11 xsd.X13 xsd.X14
+ xsd.X15 xsd.X5 xsd.X6 xsd.X7 xsd.X9 xwr.LOWL xwr.LOWR xwr.WDATAB
tran 10p 80n 0 10p
set filetype=binary
write rails.raw
shell python3 $ROOT/measure/cpu.py

* Q after each read
let half = 0.5*v(vdd)[0]
meas tran q_cycle0 find v(Q) at=19n
meas tran q_cycle1 find v(Q) at=39n
let reads_ok = (q_cycle0 lt half) & (q_cycle1 gt half)
print reads_ok
.endc

.end
