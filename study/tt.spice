* study corner tt
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-3 rshunt=1e13 klu
.temp 27
.param vdd=3.3
.param vddd=1.2
* searched exposure, sense node and mean dark pedestal of the corner, model bench of the CI run of commit 1f9e182
.param spot_exposure=59 sense_c0=77.8f sense_c1=1.4f dark_pedestal=-0.33m
