* study corner fast_hot
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ff
.include @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-3 rshunt=1e13 klu
.temp 105
.param vdd=3.6
.param vddd=1.32
* searched exposure, sense node and mean dark pedestal of the corner, model bench of the CI run of commit 1f9e182
.param spot_exposure=55 sense_c0=72.2f sense_c1=2.3f dark_pedestal=2.09m
