* study corner slow_cold
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss
.include @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-3 rshunt=1e13 klu
.temp -40
.param vdd=3.0
.param vddd=1.08
* searched exposure, sense node and mean dark pedestal of the corner, model bench of the CI run of commit 1f9e182
.param spot_exposure=63 sense_c0=83.0f sense_c1=1.2f dark_pedestal=-0.94m
