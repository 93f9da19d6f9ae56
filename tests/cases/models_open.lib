* models_open.lib : a section with no end
.lib tt
.param a=1
