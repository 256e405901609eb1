* TRIM WORD
* code is the trim word. A deck that steps TRIM sets code1 to code12: code1 holds until
* tcodes, and each next code follows tcode later. The default tcodes lies after every run.
.param code=32
.param tcodes=1 tcode=1u
.param code1={code} code2={code} code3={code} code4={code} code5={code} code6={code}
.param code7={code} code8={code} code9={code} code10={code} code11={code} code12={code}
.func bit(c, n) {floor(c/pow(2,n)) - 2*floor(c/pow(2,n+1))}
vt0 t0x 0 pwl(0 {bit(code1,0)*vdd}
+ {tcodes} {bit(code1,0)*vdd} {tcodes+trise} {bit(code2,0)*vdd} {tcodes+1*tcode} {bit(code2,0)*vdd} {tcodes+1*tcode+trise} {bit(code3,0)*vdd}
+ {tcodes+2*tcode} {bit(code3,0)*vdd} {tcodes+2*tcode+trise} {bit(code4,0)*vdd} {tcodes+3*tcode} {bit(code4,0)*vdd} {tcodes+3*tcode+trise} {bit(code5,0)*vdd}
+ {tcodes+4*tcode} {bit(code5,0)*vdd} {tcodes+4*tcode+trise} {bit(code6,0)*vdd} {tcodes+5*tcode} {bit(code6,0)*vdd} {tcodes+5*tcode+trise} {bit(code7,0)*vdd}
+ {tcodes+6*tcode} {bit(code7,0)*vdd} {tcodes+6*tcode+trise} {bit(code8,0)*vdd} {tcodes+7*tcode} {bit(code8,0)*vdd} {tcodes+7*tcode+trise} {bit(code9,0)*vdd}
+ {tcodes+8*tcode} {bit(code9,0)*vdd} {tcodes+8*tcode+trise} {bit(code10,0)*vdd} {tcodes+9*tcode} {bit(code10,0)*vdd} {tcodes+9*tcode+trise} {bit(code11,0)*vdd}
+ {tcodes+10*tcode} {bit(code11,0)*vdd} {tcodes+10*tcode+trise} {bit(code12,0)*vdd})
vt1 t1x 0 pwl(0 {bit(code1,1)*vdd}
+ {tcodes} {bit(code1,1)*vdd} {tcodes+trise} {bit(code2,1)*vdd} {tcodes+1*tcode} {bit(code2,1)*vdd} {tcodes+1*tcode+trise} {bit(code3,1)*vdd}
+ {tcodes+2*tcode} {bit(code3,1)*vdd} {tcodes+2*tcode+trise} {bit(code4,1)*vdd} {tcodes+3*tcode} {bit(code4,1)*vdd} {tcodes+3*tcode+trise} {bit(code5,1)*vdd}
+ {tcodes+4*tcode} {bit(code5,1)*vdd} {tcodes+4*tcode+trise} {bit(code6,1)*vdd} {tcodes+5*tcode} {bit(code6,1)*vdd} {tcodes+5*tcode+trise} {bit(code7,1)*vdd}
+ {tcodes+6*tcode} {bit(code7,1)*vdd} {tcodes+6*tcode+trise} {bit(code8,1)*vdd} {tcodes+7*tcode} {bit(code8,1)*vdd} {tcodes+7*tcode+trise} {bit(code9,1)*vdd}
+ {tcodes+8*tcode} {bit(code9,1)*vdd} {tcodes+8*tcode+trise} {bit(code10,1)*vdd} {tcodes+9*tcode} {bit(code10,1)*vdd} {tcodes+9*tcode+trise} {bit(code11,1)*vdd}
+ {tcodes+10*tcode} {bit(code11,1)*vdd} {tcodes+10*tcode+trise} {bit(code12,1)*vdd})
vt2 t2x 0 pwl(0 {bit(code1,2)*vdd}
+ {tcodes} {bit(code1,2)*vdd} {tcodes+trise} {bit(code2,2)*vdd} {tcodes+1*tcode} {bit(code2,2)*vdd} {tcodes+1*tcode+trise} {bit(code3,2)*vdd}
+ {tcodes+2*tcode} {bit(code3,2)*vdd} {tcodes+2*tcode+trise} {bit(code4,2)*vdd} {tcodes+3*tcode} {bit(code4,2)*vdd} {tcodes+3*tcode+trise} {bit(code5,2)*vdd}
+ {tcodes+4*tcode} {bit(code5,2)*vdd} {tcodes+4*tcode+trise} {bit(code6,2)*vdd} {tcodes+5*tcode} {bit(code6,2)*vdd} {tcodes+5*tcode+trise} {bit(code7,2)*vdd}
+ {tcodes+6*tcode} {bit(code7,2)*vdd} {tcodes+6*tcode+trise} {bit(code8,2)*vdd} {tcodes+7*tcode} {bit(code8,2)*vdd} {tcodes+7*tcode+trise} {bit(code9,2)*vdd}
+ {tcodes+8*tcode} {bit(code9,2)*vdd} {tcodes+8*tcode+trise} {bit(code10,2)*vdd} {tcodes+9*tcode} {bit(code10,2)*vdd} {tcodes+9*tcode+trise} {bit(code11,2)*vdd}
+ {tcodes+10*tcode} {bit(code11,2)*vdd} {tcodes+10*tcode+trise} {bit(code12,2)*vdd})
vt3 t3x 0 pwl(0 {bit(code1,3)*vdd}
+ {tcodes} {bit(code1,3)*vdd} {tcodes+trise} {bit(code2,3)*vdd} {tcodes+1*tcode} {bit(code2,3)*vdd} {tcodes+1*tcode+trise} {bit(code3,3)*vdd}
+ {tcodes+2*tcode} {bit(code3,3)*vdd} {tcodes+2*tcode+trise} {bit(code4,3)*vdd} {tcodes+3*tcode} {bit(code4,3)*vdd} {tcodes+3*tcode+trise} {bit(code5,3)*vdd}
+ {tcodes+4*tcode} {bit(code5,3)*vdd} {tcodes+4*tcode+trise} {bit(code6,3)*vdd} {tcodes+5*tcode} {bit(code6,3)*vdd} {tcodes+5*tcode+trise} {bit(code7,3)*vdd}
+ {tcodes+6*tcode} {bit(code7,3)*vdd} {tcodes+6*tcode+trise} {bit(code8,3)*vdd} {tcodes+7*tcode} {bit(code8,3)*vdd} {tcodes+7*tcode+trise} {bit(code9,3)*vdd}
+ {tcodes+8*tcode} {bit(code9,3)*vdd} {tcodes+8*tcode+trise} {bit(code10,3)*vdd} {tcodes+9*tcode} {bit(code10,3)*vdd} {tcodes+9*tcode+trise} {bit(code11,3)*vdd}
+ {tcodes+10*tcode} {bit(code11,3)*vdd} {tcodes+10*tcode+trise} {bit(code12,3)*vdd})
vt4 t4x 0 pwl(0 {bit(code1,4)*vdd}
+ {tcodes} {bit(code1,4)*vdd} {tcodes+trise} {bit(code2,4)*vdd} {tcodes+1*tcode} {bit(code2,4)*vdd} {tcodes+1*tcode+trise} {bit(code3,4)*vdd}
+ {tcodes+2*tcode} {bit(code3,4)*vdd} {tcodes+2*tcode+trise} {bit(code4,4)*vdd} {tcodes+3*tcode} {bit(code4,4)*vdd} {tcodes+3*tcode+trise} {bit(code5,4)*vdd}
+ {tcodes+4*tcode} {bit(code5,4)*vdd} {tcodes+4*tcode+trise} {bit(code6,4)*vdd} {tcodes+5*tcode} {bit(code6,4)*vdd} {tcodes+5*tcode+trise} {bit(code7,4)*vdd}
+ {tcodes+6*tcode} {bit(code7,4)*vdd} {tcodes+6*tcode+trise} {bit(code8,4)*vdd} {tcodes+7*tcode} {bit(code8,4)*vdd} {tcodes+7*tcode+trise} {bit(code9,4)*vdd}
+ {tcodes+8*tcode} {bit(code9,4)*vdd} {tcodes+8*tcode+trise} {bit(code10,4)*vdd} {tcodes+9*tcode} {bit(code10,4)*vdd} {tcodes+9*tcode+trise} {bit(code11,4)*vdd}
+ {tcodes+10*tcode} {bit(code11,4)*vdd} {tcodes+10*tcode+trise} {bit(code12,4)*vdd})
vt5 t5x 0 pwl(0 {bit(code1,5)*vdd}
+ {tcodes} {bit(code1,5)*vdd} {tcodes+trise} {bit(code2,5)*vdd} {tcodes+1*tcode} {bit(code2,5)*vdd} {tcodes+1*tcode+trise} {bit(code3,5)*vdd}
+ {tcodes+2*tcode} {bit(code3,5)*vdd} {tcodes+2*tcode+trise} {bit(code4,5)*vdd} {tcodes+3*tcode} {bit(code4,5)*vdd} {tcodes+3*tcode+trise} {bit(code5,5)*vdd}
+ {tcodes+4*tcode} {bit(code5,5)*vdd} {tcodes+4*tcode+trise} {bit(code6,5)*vdd} {tcodes+5*tcode} {bit(code6,5)*vdd} {tcodes+5*tcode+trise} {bit(code7,5)*vdd}
+ {tcodes+6*tcode} {bit(code7,5)*vdd} {tcodes+6*tcode+trise} {bit(code8,5)*vdd} {tcodes+7*tcode} {bit(code8,5)*vdd} {tcodes+7*tcode+trise} {bit(code9,5)*vdd}
+ {tcodes+8*tcode} {bit(code9,5)*vdd} {tcodes+8*tcode+trise} {bit(code10,5)*vdd} {tcodes+9*tcode} {bit(code10,5)*vdd} {tcodes+9*tcode+trise} {bit(code11,5)*vdd}
+ {tcodes+10*tcode} {bit(code11,5)*vdd} {tcodes+10*tcode+trise} {bit(code12,5)*vdd})
rt0 t0x t0 1k
rt1 t1x t1 1k
rt2 t2x t2 1k
rt3 t3x t3 1k
rt4 t4x t4 1k
rt5 t5x t5 1k
