* napix common-mode reference
.subckt napix_vref VDDA VSS PDH PDL VCM

* cut the divider in power-down
XMS NTOP PDH VDDA VDDA sg13_hv_pmos w=8u l=0.4u $ on resistance under 0.2% of the upper leg

* divide by five equal units
XR1 NTOP N1 VSS rhigh w=1u l=70u $ 100 kohm unit, 6.5 uA through the chain at 3.3 V
XR2 N1 VCM VSS rhigh w=1u l=70u $ same unit, VCM at 0.6 VDDA
XR3 VCM N2 VSS rhigh w=1u l=70u $ same unit
XR4 N2 N3 VSS rhigh w=1u l=70u $ same unit
XR5 N3 VSS VSS rhigh w=1u l=70u $ same unit

* decouple VCM
XC1 VCM VSS cap_cmim w=36u l=36u $ 1.9 pF against switch charge, settles to 1 mV within 4 us at slow_cold
.ends napix_vref
