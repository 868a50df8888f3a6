* the deck defines the models adc_logic, dac_logic and ctrl_model, because the library path is the deck's

.subckt lanta VDDA VDDD VSS IN1 IN2 CLK_REF RST_N GAIN_SEL0 GAIN_SEL1 ADDR0 ADDR1 ADDR2
+ ADDR3 WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6 WDATA7 WDATA8 WDATA9 WDATA10
+ WDATA11 WDATA12 WDATA13 WDATA14 WDATA15 WE Q0 Q1 Q2 Q3 Q4 Q5
+ Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17
+ Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29
+ Q30 Q31 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 OVER VALID CAL_DONE CAL_FAIL
+ RDATA0 RDATA1 RDATA2 RDATA3 RDATA4 RDATA5 RDATA6 RDATA7 RDATA8 RDATA9 RDATA10 RDATA11
+ RDATA12 RDATA13 RDATA14 RDATA15

* analog blocks
XBUF VDDA VSS IN1 IN2 CAL1 CAL2 SEL_CAL ARM A B lanta_inbuf
XCORE VDDA VSS A B SETA0 SETA1 SETA2 SETA3 SETA4 SETB0 SETB1 SETB2 SETB3 SETB4 QA1 QA2 QB1 QB2 tda_core
XOUT VDDA VSS QA1 QA2 QB1 QB2 START STOP WINA WINB tda_out
XTDL VDDA VSS START STOP RING8 RING16 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9
+ Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25
+ Q26 Q27 Q28 Q29 Q30 Q31 DONE RING_DIV tdl
XCAL VDDA VSS LAUNCH COM CAL_CODE0 CAL_CODE1 CAL_CODE2 CAL_CODE3 CAL_CODE4 CAL_CODE5 CAL_CODE6 CAL_CODE7
+ CAL_CODE8 CAL_CODE9 CAL_CODE10 RINGP RINGF CAL1 CAL2 CAL_DIV cal_delay

* controller inputs
AIN [CLK_REF RST_N GAIN_SEL0 GAIN_SEL1 ADDR0 ADDR1 ADDR2 ADDR3 WDATA0 WDATA1 WDATA2
+ WDATA3 WDATA4 WDATA5 WDATA6 WDATA7 WDATA8 WDATA9 WDATA10 WDATA11 WDATA12 WDATA13 WDATA14
+ WDATA15 WE Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9
+ Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21
+ Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 DONE WINA
+ WINB RING_DIV CAL_DIV]
+ [D_CLK_REF D_RST_N D_GAIN_SEL0 D_GAIN_SEL1 D_ADDR0 D_ADDR1 D_ADDR2 D_ADDR3 D_WDATA0 D_WDATA1 D_WDATA2
+ D_WDATA3 D_WDATA4 D_WDATA5 D_WDATA6 D_WDATA7 D_WDATA8 D_WDATA9 D_WDATA10 D_WDATA11 D_WDATA12 D_WDATA13 D_WDATA14
+ D_WDATA15 D_WE D_Q0 D_Q1 D_Q2 D_Q3 D_Q4 D_Q5 D_Q6 D_Q7 D_Q8 D_Q9
+ D_Q10 D_Q11 D_Q12 D_Q13 D_Q14 D_Q15 D_Q16 D_Q17 D_Q18 D_Q19 D_Q20 D_Q21
+ D_Q22 D_Q23 D_Q24 D_Q25 D_Q26 D_Q27 D_Q28 D_Q29 D_Q30 D_Q31 D_DONE D_WINA
+ D_WINB D_RING_DIV D_CAL_DIV] adc_logic

* controller, most significant bit first in both vectors
ACTRL [D_CAL_DIV D_RING_DIV D_WINB D_WINA D_DONE D_Q31 D_Q30 D_Q29 D_Q28 D_Q27 D_Q26
+ D_Q25 D_Q24 D_Q23 D_Q22 D_Q21 D_Q20 D_Q19 D_Q18 D_Q17 D_Q16 D_Q15 D_Q14
+ D_Q13 D_Q12 D_Q11 D_Q10 D_Q9 D_Q8 D_Q7 D_Q6 D_Q5 D_Q4 D_Q3 D_Q2
+ D_Q1 D_Q0 D_WE D_WDATA15 D_WDATA14 D_WDATA13 D_WDATA12 D_WDATA11 D_WDATA10 D_WDATA9 D_WDATA8 D_WDATA7
+ D_WDATA6 D_WDATA5 D_WDATA4 D_WDATA3 D_WDATA2 D_WDATA1 D_WDATA0 D_ADDR3 D_ADDR2 D_ADDR1 D_ADDR0 D_GAIN_SEL1
+ D_GAIN_SEL0 D_RST_N D_CLK_REF]
+ [D_ARM D_RDATA15 D_RDATA14 D_RDATA13 D_RDATA12 D_RDATA11 D_RDATA10 D_RDATA9 D_RDATA8 D_RDATA7 D_RDATA6
+ D_RDATA5 D_RDATA4 D_RDATA3 D_RDATA2 D_RDATA1 D_RDATA0 D_CAL_FAIL D_CAL_DONE D_VALID D_OVER D_CODE5 D_CODE4
+ D_CODE3 D_CODE2 D_CODE1 D_CODE0 D_RINGF D_RINGP D_RING16 D_RING8 D_CAL_CODE10 D_CAL_CODE9 D_CAL_CODE8 D_CAL_CODE7
+ D_CAL_CODE6 D_CAL_CODE5 D_CAL_CODE4 D_CAL_CODE3 D_CAL_CODE2 D_CAL_CODE1 D_CAL_CODE0 D_COM D_LAUNCH D_SEL_CAL D_SETB4 D_SETB3
+ D_SETB2 D_SETB1 D_SETB0 D_SETA4 D_SETA3 D_SETA2 D_SETA1 D_SETA0] ctrl_model

* controller outputs
AOUT [D_SETA0 D_SETA1 D_SETA2 D_SETA3 D_SETA4 D_SETB0 D_SETB1 D_SETB2 D_SETB3 D_SETB4 D_SEL_CAL
+ D_LAUNCH D_COM D_CAL_CODE0 D_CAL_CODE1 D_CAL_CODE2 D_CAL_CODE3 D_CAL_CODE4 D_CAL_CODE5 D_CAL_CODE6 D_CAL_CODE7 D_CAL_CODE8 D_CAL_CODE9
+ D_CAL_CODE10 D_RING8 D_RING16 D_RINGP D_RINGF D_CODE0 D_CODE1 D_CODE2 D_CODE3 D_CODE4 D_CODE5 D_OVER
+ D_VALID D_CAL_DONE D_CAL_FAIL D_RDATA0 D_RDATA1 D_RDATA2 D_RDATA3 D_RDATA4 D_RDATA5 D_RDATA6 D_RDATA7 D_RDATA8
+ D_RDATA9 D_RDATA10 D_RDATA11 D_RDATA12 D_RDATA13 D_RDATA14 D_RDATA15 D_ARM]
+ [SETA0 SETA1 SETA2 SETA3 SETA4 SETB0 SETB1 SETB2 SETB3 SETB4 SEL_CAL
+ LAUNCH COM CAL_CODE0 CAL_CODE1 CAL_CODE2 CAL_CODE3 CAL_CODE4 CAL_CODE5 CAL_CODE6 CAL_CODE7 CAL_CODE8 CAL_CODE9
+ CAL_CODE10 RING8 RING16 RINGP RINGF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 OVER
+ VALID CAL_DONE CAL_FAIL RDATA0 RDATA1 RDATA2 RDATA3 RDATA4 RDATA5 RDATA6 RDATA7 RDATA8
+ RDATA9 RDATA10 RDATA11 RDATA12 RDATA13 RDATA14 RDATA15 ARM] dac_logic

.ends lanta
