* napix level shifter down
.subckt napix_shift_down VDDA VDDD VSS IN OUT

* invert the input on VDDA
XMPA INB IN VDDA VDDA sg13_hv_pmos w=1u l=0.4u $ small, drives one gate pair
XMNA INB IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ small, drives one gate pair

* invert again on VDDD
XMPD OUT INB VDDD VDDD sg13_hv_pmos w=2u l=0.4u $ only 1.08 V of gate drive at slow_cold
XMND OUT INB VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ full VDDA gate drive
.ends napix_shift_down
