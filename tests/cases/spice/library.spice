* Model library case for dose::spice::section
.lib good
.param first=1
* a comment line
.include "part.spice"

.include part.spice
.endl good

.lib nested
.lib other.spice tt
.endl nested

.lib absent
.include none.spice
.endl absent

.lib wrong
.param first=2
.endl good
