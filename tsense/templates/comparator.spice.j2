* StrongARM comparator, buffered NOR output latch, ready once the output latch holds the decision
.subckt {{ name }} {{ ports | join(' ') }}
* tail
{% for i in range(p.tail_fingers) %}
XM0_{{ i }} TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 L={{ p.l | um }} W={{ p.tail_w | um }} nf=1
{% endfor %}
* input pair
{% for i in range(p.pair.fingers) %}
XM1_{{ i }} DP INP TAIL VSS sky130_fd_pr__{{ p.pair.device }} L={{ p.pair.l | um }} W={{ p.pair.w | um }} nf=1
XM2_{{ i }} DN INN TAIL VSS sky130_fd_pr__{{ p.pair.device }} L={{ p.pair.l | um }} W={{ p.pair.w | um }} nf=1
{% endfor %}
* cross-coupled latch
{% for i in range(p.latch_fingers) %}
XM3_{{ i }} AN AP DP VSS sky130_fd_pr__nfet_01v8 L={{ p.l | um }} W={{ p.latch_n_w | um }} nf=1
XM4_{{ i }} AP AN DN VSS sky130_fd_pr__nfet_01v8 L={{ p.l | um }} W={{ p.latch_n_w | um }} nf=1
XM5_{{ i }} AN AP VDD VDD sky130_fd_pr__pfet_01v8 L={{ p.l | um }} W={{ p.latch_p_w | um }} nf=1
XM6_{{ i }} AP AN VDD VDD sky130_fd_pr__pfet_01v8 L={{ p.l | um }} W={{ p.latch_p_w | um }} nf=1
{% endfor %}
* reset
XM7 AN CLK VDD VDD sky130_fd_pr__pfet_01v8 L={{ p.l | um }} W={{ p.reset_w | um }} nf=1
XM8 AP CLK VDD VDD sky130_fd_pr__pfet_01v8 L={{ p.l | um }} W={{ p.reset_w | um }} nf=1
XM9 DP CLK VDD VDD sky130_fd_pr__pfet_01v8 L={{ p.l | um }} W={{ p.reset_w | um }} nf=1
XM10 DN CLK VDD VDD sky130_fd_pr__pfet_01v8 L={{ p.l | um }} W={{ p.reset_w | um }} nf=1
* equalizers: AP, AN, DP and DN tied together through the reset, so no difference is left from the last decision
XM29_0 AP CLK AN VDD sky130_fd_pr__pfet_01v8 L={{ p.l | um }} W={{ p.equalizer_w | um }} nf=1
XM29_1 AN CLK AP VDD sky130_fd_pr__pfet_01v8 L={{ p.l | um }} W={{ p.equalizer_w | um }} nf=1
XM30_0 AN CLK DN VDD sky130_fd_pr__pfet_01v8 L={{ p.l | um }} W={{ p.equalizer_w | um }} nf=1
XM30_1 AP CLK DP VDD sky130_fd_pr__pfet_01v8 L={{ p.l | um }} W={{ p.equalizer_w | um }} nf=1
* output buffers: each latch node sees one inverter, whatever the SR latch holds (review of hysteresis)
XM11 BP AP VDD VDD sky130_fd_pr__pfet_01v8 L={{ p.l | um }} W={{ p.logic_p_w | um }} nf=1
XM12 BP AP VSS VSS sky130_fd_pr__nfet_01v8 L={{ p.l | um }} W={{ p.logic_n_w | um }} nf=1
XM13 BN AN VDD VDD sky130_fd_pr__pfet_01v8 L={{ p.l | um }} W={{ p.logic_p_w | um }} nf=1
XM14 BN AN VSS VSS sky130_fd_pr__nfet_01v8 L={{ p.l | um }} W={{ p.logic_n_w | um }} nf=1
* SR latch: OUTP = NOR(BP, OUTN), OUTN = NOR(BN, OUTP)
XM15 SP BP VDD VDD sky130_fd_pr__pfet_01v8 L={{ p.l | um }} W={{ p.nor_p_w | um }} nf=1
XM16 OUTP OUTN SP VDD sky130_fd_pr__pfet_01v8 L={{ p.l | um }} W={{ p.nor_p_w | um }} nf=1
XM17 OUTP BP VSS VSS sky130_fd_pr__nfet_01v8 L={{ p.l | um }} W={{ p.logic_n_w | um }} nf=1
XM18 OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 L={{ p.l | um }} W={{ p.logic_n_w | um }} nf=1
XM25 SN BN VDD VDD sky130_fd_pr__pfet_01v8 L={{ p.l | um }} W={{ p.nor_p_w | um }} nf=1
XM26 OUTN OUTP SN VDD sky130_fd_pr__pfet_01v8 L={{ p.l | um }} W={{ p.nor_p_w | um }} nf=1
XM27 OUTN BN VSS VSS sky130_fd_pr__nfet_01v8 L={{ p.l | um }} W={{ p.logic_n_w | um }} nf=1
XM28 OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 L={{ p.l | um }} W={{ p.logic_n_w | um }} nf=1
* completion: QP = NAND(BP, OUTN) and QN = NAND(BN, OUTP) fall only once the output latch holds the state
* that the resolved latch node sets, and RDY = NAND(QP, QN), its pull-down split in two mirrored halves
XM31 QP BP VDD VDD sky130_fd_pr__pfet_01v8 L={{ p.l | um }} W={{ p.logic_p_w | um }} nf=1
XM32 QP OUTN VDD VDD sky130_fd_pr__pfet_01v8 L={{ p.l | um }} W={{ p.logic_p_w | um }} nf=1
XM33 QP OUTN SQP VSS sky130_fd_pr__nfet_01v8 L={{ p.l | um }} W={{ p.logic_n_w | um }} nf=1
XM34 SQP BP VSS VSS sky130_fd_pr__nfet_01v8 L={{ p.l | um }} W={{ p.logic_n_w | um }} nf=1
XM35 QN BN VDD VDD sky130_fd_pr__pfet_01v8 L={{ p.l | um }} W={{ p.logic_p_w | um }} nf=1
XM36 QN OUTP VDD VDD sky130_fd_pr__pfet_01v8 L={{ p.l | um }} W={{ p.logic_p_w | um }} nf=1
XM37 QN OUTP SQN VSS sky130_fd_pr__nfet_01v8 L={{ p.l | um }} W={{ p.logic_n_w | um }} nf=1
XM38 SQN BN VSS VSS sky130_fd_pr__nfet_01v8 L={{ p.l | um }} W={{ p.logic_n_w | um }} nf=1
XM19 RDY QP VDD VDD sky130_fd_pr__pfet_01v8 L={{ p.l | um }} W={{ p.logic_p_w | um }} nf=1
XM20 RDY QN VDD VDD sky130_fd_pr__pfet_01v8 L={{ p.l | um }} W={{ p.logic_p_w | um }} nf=1
XM21 RDY QN SR1 VSS sky130_fd_pr__nfet_01v8 L={{ p.l | um }} W={{ p.logic_n_w | um }} nf=1
XM22 SR1 QP VSS VSS sky130_fd_pr__nfet_01v8 L={{ p.l | um }} W={{ p.logic_n_w | um }} nf=1
XM23 RDY QP SR2 VSS sky130_fd_pr__nfet_01v8 L={{ p.l | um }} W={{ p.logic_n_w | um }} nf=1
XM24 SR2 QN VSS VSS sky130_fd_pr__nfet_01v8 L={{ p.l | um }} W={{ p.logic_n_w | um }} nf=1
.ends {{ name }}
