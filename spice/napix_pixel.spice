* napix capis pixel
.subckt napix_pixel VDDA VSS VRST SLA PD RSTL RSTH SHL SHH
XMRST S RSTL VRST VDDA sg13_hv_pmos w=0.5u l=0.4u $ reset switch, settles 50 fF well inside the 10-clock isolate phase
XMRSTD S RSTH S VDDA sg13_hv_pmos w=0.3u l=0.4u $ dummy, turned on late; 0.3u gives the least pedestal over corners
XMSH PD SHL S VDDA sg13_hv_pmos w=0.5u l=0.4u $ global shutter, same size as the reset switch
XMSHD S SHH S VDDA sg13_hv_pmos w=0.3u l=0.4u $ dummy on the storage side, same reason
XCS S VDDA cap_cmim w=5.8u l=5.8u $ 50 fF storage, referred to VDDA like the output gate's source
XM4 SLA S VDDA VDDA sg13_hv_pmos w=0.5u l=2u $ square-law output, weak inversion at 3.9 nA reset current
XM2 VRST VRST VDDA VDDA sg13_hv_pmos w=0.5u l=2u m=4 $ four reference units, same size as M4; m= keeps the simulation fast
.ends napix_pixel
