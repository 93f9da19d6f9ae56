* models_nested.lib : a section that calls another
.lib tt
.lib other.lib ss
.endl tt
