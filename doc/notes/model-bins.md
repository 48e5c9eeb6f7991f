# Devices without a model bin

Two faults stopped ngspice with 'could not find a valid modelname'. A pfet_01v8 of 1050 um in one
instance lies outside the kit's width bins, so each output source is now two copies of 525 um
(m = 2). Under the sign-off tool's ngspice settings a .param inside the trim bank's subcircuit was
not seen by the MIM instances below it, so the unit sizes are now written as expressions in the
instance lines.
