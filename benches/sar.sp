WAVSTI SAR array thresholds
.include ../ip/switches.spice
.include ../ip/sar.spice
.include ../ip/comparator.spice

.param tick=97.65625n
.param u=0 v1=0 v2=0 code=4 later=4 tchange=60n
.param b2={floor(code/4)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.param c2={floor(later/4)} c1={floor(later/2)-2*floor(later/4)} c0={later-2*floor(later/2)}

* supply, references and bias through their bench impedances
VDD vdd 0 {vdd}
VQP vqp0 0 0.943
RQP vqp0 vqp 50
VQN vqn0 0 0.657
RQN vqn0 vqn 50
VCM vcm0 0 0.8
RCM vcm0 vcm 50
INB 0 nb 5u
XNB nb nb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inputs: U through its source impedance, V1 and V2 from the integrator outputs
VUP up0 0 {0.8+u/2}
VUN un0 0 {0.8-u/2}
RUP up0 up 1k
RUN un0 un 1k
V1P v1p0 0 {0.8+v1/2}
V1N v1n0 0 {0.8-v1/2}
R1P v1p0 v1p 100
R1N v1n0 v1n 100
V2P v2p0 0 {0.8+v2/2}
V2N v2n0 0 {0.8-v2/2}
R2P v2p0 v2p 100
R2N v2n0 v2n 100

* One sample: a P1 that charges the boosters, P2 tracking, then the P1 that
* converts. The bit lines take the trial code, and the later code from tchange.
VCV cv0 0 PWL(0 0 1n {vdd} {2*tick-2n} {vdd} {2*tick-1n} 0 {16*tick+1n} 0 {16*tick+2n} {vdd} {18*tick-2n} {vdd} {18*tick-1n} 0)
VP2 p20 0 PWL(0 0 {2*tick+1n} 0 {2*tick+2n} {vdd} {16*tick-2n} {vdd} {16*tick-1n} 0)
VP2E p2e0 0 PWL(0 0 {2*tick+1n} 0 {2*tick+2n} {vdd} {16*tick-4n} {vdd} {16*tick-3n} 0)
VQP2 qp20 0 PWL(0 0 1n {vdd*b2} {2*tick-2n} {vdd*b2} {2*tick-1n} 0 {16*tick+1n} 0 {16*tick+2n} {vdd*b2} {16*tick+tchange} {vdd*b2} {16*tick+tchange+1n} {vdd*c2} {18*tick-2n} {vdd*c2} {18*tick-1n} 0)
VQP1 qp10 0 PWL(0 0 1n {vdd*b1} {2*tick-2n} {vdd*b1} {2*tick-1n} 0 {16*tick+1n} 0 {16*tick+2n} {vdd*b1} {16*tick+tchange} {vdd*b1} {16*tick+tchange+1n} {vdd*c1} {18*tick-2n} {vdd*c1} {18*tick-1n} 0)
VQP0 qp00 0 PWL(0 0 1n {vdd*b0} {2*tick-2n} {vdd*b0} {2*tick-1n} 0 {16*tick+1n} 0 {16*tick+2n} {vdd*b0} {16*tick+tchange} {vdd*b0} {16*tick+tchange+1n} {vdd*c0} {18*tick-2n} {vdd*c0} {18*tick-1n} 0)
VQN2 qn20 0 PWL(0 0 1n {vdd*(1-b2)} {2*tick-2n} {vdd*(1-b2)} {2*tick-1n} 0 {16*tick+1n} 0 {16*tick+2n} {vdd*(1-b2)} {16*tick+tchange} {vdd*(1-b2)} {16*tick+tchange+1n} {vdd*(1-c2)} {18*tick-2n} {vdd*(1-c2)} {18*tick-1n} 0)
VQN1 qn10 0 PWL(0 0 1n {vdd*(1-b1)} {2*tick-2n} {vdd*(1-b1)} {2*tick-1n} 0 {16*tick+1n} 0 {16*tick+2n} {vdd*(1-b1)} {16*tick+tchange} {vdd*(1-b1)} {16*tick+tchange+1n} {vdd*(1-c1)} {18*tick-2n} {vdd*(1-c1)} {18*tick-1n} 0)
VQN0 qn00 0 PWL(0 0 1n {vdd*(1-b0)} {2*tick-2n} {vdd*(1-b0)} {2*tick-1n} 0 {16*tick+1n} 0 {16*tick+2n} {vdd*(1-b0)} {16*tick+tchange} {vdd*(1-b0)} {16*tick+tchange+1n} {vdd*(1-c0)} {18*tick-2n} {vdd*(1-c0)} {18*tick-1n} 0)
VCK ck0 0 PWL(0 0 {16*tick+150n} 0 {16*tick+151n} {vdd} {16*tick+185n} {vdd} {16*tick+186n} 0)
RCV cv0 cv 50
RP2 p20 p2 50
RP2E p2e0 p2e 50
RQP2 qp20 qp2 50
RQP1 qp10 qp1 50
RQP0 qp00 qp0 50
RQN2 qn20 qn2 50
RQN1 qn10 qn1 50
RQN0 qn00 qn0 50
RCK ck0 clk 50

* array with the comparator as its load
XSAR up un v1p v1n v2p v2n vqp vqn vcm p2 p2e cv qp2 qp1 qp0 qn2 qn1 qn0 topp topn vdd 0 wavsti_sar
XCMP topp topn clk nb outp outn valid vdd 0 wavsti_cmp
CLP outp 0 10f
CLN outn 0 10f
CLV valid 0 10f

.option reltol=1e-4
.ic v(outp)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save topp topn cv clk qp2 qp1 qp0 qn2 qn1 qn0 up un v1p v1n v2p v2n vqp vqn outp outn

* Place S 30 mV either side of each threshold (2/7)(B - 4), from U alone,
* V1 alone, V2 alone or all three in turn. The last run changes the code
* from 100 to 010 inside the conversion, for the settling time.
compose codes values 4 4 6 6 2 2 5 5 3 3 7 7 1 1 4
compose above values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1
compose mixes values 0 0 1 1 2 2 3 3 0 0 1 1 2 2 3
let runs = length(codes)
let k = 0
while k < runs
  let sum = 2*(codes[k] - 4)/7 + 0.03*(2*above[k] - 1)
  let laterval = codes[k]
  if k eq runs - 1
    let sum = 0.1
    let laterval = 2
    end
  let uval = sum*(mixes[k] eq 0) + sum/2*(mixes[k] eq 3)
  let v1val = sum/2*(mixes[k] eq 1) + sum/8*(mixes[k] eq 3)
  let v2val = sum*(mixes[k] eq 2) + sum/4*(mixes[k] eq 3)
  let codeval = codes[k]
  alterparam u = $&uval
  alterparam v1 = $&v1val
  alterparam v2 = $&v2val
  alterparam code = $&codeval
  alterparam later = $&laterval
  reset
  tran 0.2n 1760n 0 1n
  let index = k + 1
  wrdata sar_{$&index}.txt v(topp) v(topn) v(cv) v(clk) v(qp2) v(qp1) v(qp0) v(qn2) v(qn1) v(qn0) v(up) v(un) v(v1p) v(v1n) v(v2p) v(v2n) v(vqp) v(vqn) v(outp) v(outn)
  let k = k + 1
end
.endc
.end
