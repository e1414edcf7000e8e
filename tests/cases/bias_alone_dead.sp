* a bias that never starts: no sink current at all
isink 0 sink 0
vsenseea sink 0 0
.control
save i(vsenseea)
tran 20n 80u
write bias_alone.raw i(vsenseea)
.endc
.end
