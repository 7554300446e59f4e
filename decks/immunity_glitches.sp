.control
* Each glitch sets every source that moves, runs the transient and measures each state. It then destroys its plot,
* so that an analysis that stops short leaves nothing for the next glitch's measures to read.
set numdgt=17
{{glitches}}
quit
.endc
