* models_include.lib : an include whose path holds a space
.lib tt
.include "a b.spice"
.endl tt
