* Corner guard of the CACE templates. The bench netlists fix the models
* with ".lib .../sky130.lib.spice tt" (the MODELS block of xschem/tb_*.sch),
* which a template cannot swap, so this file defines section tt only and any
* other corner stops ngspice at once with
*   ERROR, library file .../corner.lib, section definition ss not found
* rather than running the tt models under another corner's name.
.lib tt
.endl tt
