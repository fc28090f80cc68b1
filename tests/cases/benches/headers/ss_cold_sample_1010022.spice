* Copied from the header that signoff sim signoff/otp64.toml trip --corner ss_cold --samples 40 --seed 101 wrote for sample 1010022, with the kit's model folder as {models}
* ss_cold sample 1010022
.lib {models}/cornerMOSlv.lib mos_ss_mismatch
.lib {models}/cornerMOShv.lib mos_ss_mismatch
.lib {models}/cornerRES.lib res_wcs_mismatch
.lib {models}/cornerCAP.lib cap_wcs_mismatch
.lib {models}/cornerHBT.lib hbt_typ_mismatch
.lib {models}/cornerDIO.lib dio_ss
.include {models}/sg13g2_bondpad.lib
.option seed=1010022 
.temp -40
.param vdd=1.08
.param vddhv=2.97
