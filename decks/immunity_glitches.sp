.control
* Each glitch sets every source that moves, runs the transient and measures each state. It then destroys its plot,
* so that an analysis that stops short leaves nothing for the next glitch's measures to read.
set numdgt=17
* Only the vectors that the measures read are kept, which is faster than keeping every node and changes no value
save {{saved}}
{{glitches}}
quit
.endc
