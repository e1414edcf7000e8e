* sink current rises past 3.15 uA, falls back into 5 % of 3.0 uA at 11.5 us and stays
isink 0 sink pwl(0 0 5u 0 10u 3.3u 12u 3.1u 20u 3.0u 80u 3.0u)
vsenseea sink 0 0
.control
save i(vsenseea)
tran 20n 80u
write bias_alone.raw i(vsenseea)
.endc
.end
