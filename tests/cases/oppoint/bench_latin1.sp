a bench
* courant d'entrée
vdd supply 0 {vdd}
xdut supply 0 out outer
.end
