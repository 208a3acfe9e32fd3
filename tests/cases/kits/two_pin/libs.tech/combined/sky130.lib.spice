* Hand-made stand-in of the sky130A model library: every corner reads the same devices
.lib tt
.include models.spice
.endl tt

.lib ss
.include models.spice
.endl ss

.lib ff
.include models.spice
.endl ff
