* napix bench photodiode
* Photocurrent in nA equals the voltage on LEVEL; it fades out as PD nears 0 V.
.subckt napix_photodiode PD VSS LEVEL
CJ PD VSS 15f
BPH PD VSS I = 1e-9*v(LEVEL)*(1-exp(-max(v(PD,VSS),0)/0.05))
BDARK PD VSS I = 1e-15*pow(2,(temper-27)/8)*(1-exp(-max(v(PD,VSS),0)/0.05))
.ends napix_photodiode
