* Model library case whose one section has no .endl
.lib tt
.param first=1
