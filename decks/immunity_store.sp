.control
* The state that the first glitch's sources store up to its start, which every glitch of the batch starts from,
* printed in full for its .ic lines
set numdgt=17
tran 1p {{stop}} {{kept}} {{step}}
print all
quit
.endc
