* Model library case: the part that library.spice includes
.param second=2
