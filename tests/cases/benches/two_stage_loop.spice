* two-stage loop, broken between VPD and VPD_LOOP as the loop bench breaks the reference
VLOOP VPD_LOOP VPD DC 0 AC 1
IINJ 0 VPD DC 0 AC 0

* loaded side of the break
RL VPD_LOOP 0 10k
CL VPD_LOOP 0 1p

* inverting first stage
G1 C 0 VPD_LOOP 0 0.1m
R1 C 0 100k
C1 C 0 10p

* second stage and the driving side of the break
E2 E 0 C 0 10
R2 E D 1k
C2 D 0 2p
RS D VPD 5k
.end
