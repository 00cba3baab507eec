* Bench SiPM with its couplings and pin parasitics

* Photocurrent, cathode to anode inside the device, probed by vpe
*   i(t) = q (exp(-t/38n) - exp(-t/7n)) / 31n, one term a pulse
* Coupling capacitors settled at the bias point unless a deck sets .ic
.subckt sipm anode cathode
+ q1=0 t1=1 q2=0 t2=1 q3=0 t3=1 vbias=30
vpe k kp 0
bpe kp a i = q1/31n*(exp(-max(time-t1,0)/38n)-exp(-max(time-t1,0)/7n))
+         + q2/31n*(exp(-max(time-t2,0)/38n)-exp(-max(time-t2,0)/7n))
+         + q3/31n*(exp(-max(time-t3,0)/38n)-exp(-max(time-t3,0)/7n))
cdet k a 320p

* Terminal resistance
rsk k kt 5
rsa a at 5

* Bias network, rail decoupled on the board
vbias rail 0 {vbias}
rrail rail railf 10
crail railf 0 1u
rbk kt railf 10k
rba at 0 10k

* Couplings and pin parasitics
cck kt kc 100n
cca at ac 100n
lk kc cathode 1n
la ac anode 1n
cpk cathode 0 1p
cpa anode 0 1p
.ends sipm
