* napix bench host reference
* The bench's ideal 10 uA source sinks from DIODE, and OUT delivers the copy; OUT cannot rise above VDDA.
.subckt napix_reference VDDA DIODE OUT
XMD DIODE DIODE VDDA VDDA sg13_hv_pmos w=10u l=10u $ 100 um2, so a mismatch draw moves the copy by about 0.2%
XMO OUT DIODE VDDA VDDA sg13_hv_pmos w=10u l=10u $ matched to XMD
.ends napix_reference
