* The cells of bench model
* napix_tile, extracted by Magic
.subckt napix_tile VDDA VSS
X0 a b c VDDA sg13_hv_pmos w=0.3u l=0.4u
.ends
* napix_integrator, extracted by Magic
.subckt napix_integrator VDDA VSS
X0 a b c VSS sg13_hv_nmos w=1u l=1u
.ends
* napix_comparator
.subckt napix_comparator VDDA VSS
X0 a b c VSS sg13_hv_nmos w=1u l=1u
.ends
