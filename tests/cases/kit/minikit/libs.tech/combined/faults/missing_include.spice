* Include of a file that is not in the kit
.include "../continuous/parameters_ss.spice"
.include "absent.spice"
