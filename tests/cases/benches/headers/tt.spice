* Copied from the header that signoff sim signoff/otp64.toml trip --corner tt wrote, with the kit's model folder as {models}
* tt
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerDIO.lib dio_tt
.include {models}/sg13g2_bondpad.lib
.option seed=1 
.temp 27
.param vdd=1.2
.param vddhv=3.3
