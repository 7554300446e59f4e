.control
* The operating point before any glitch, which every glitch of the batch shares, printed in full for its .nodeset
set numdgt=17
op
print all
quit
.endc
