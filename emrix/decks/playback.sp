* EMRIX playback ${label}
* Each output_current vector, interpolated at an unseen point, drives its own
* capacitor through a PWL current source. No transistor model is loaded.
${circuits}

.control
set num_threads=1
tran ${step} ${stop} 0 ${step} uic
${measures}
.endc
.end
