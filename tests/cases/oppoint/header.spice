* stands in for the header that signoff writes for the command of a bench
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerHBT.lib hbt_{hbt}
.lib {models}/cornerRES.lib res_{res}
.lib {models}/cornerCAP.lib cap_{cap}
.temp {temp}
.param vdd={vdd}
