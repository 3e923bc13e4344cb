* Tone with known harmonics for the THD cross-check
* A 0.4 V fundamental at 50 kHz with a 2nd harmonic of 0.5%, a 3rd of 1% and
* a 6th of 2.5%. THD over harmonics 2 to 5 is 20 log10(sqrt(0.005^2 + 0.01^2))
* = -39.03 dBc. The 6th lies outside that range and on a harmonic bin.

vfundamental a 0 sin(0.9 0.4 50k 0 0 0)
vsecond b a sin(0 2m 100k 0 0 30)
vthird c b sin(0 4m 150k 0 0 -60)
vsixth out c sin(0 10m 300k 0 0 90)
rload out 0 10k

.control
set num_threads=1
set nfreqs=6

* Skip one period as the thd bench does, then keep three at 256 points
tran 234.375n 80u 20u 10n
fourier 50k v(out)

* Write exactly 256 samples
linearize v(out)
let last = length(v(out)) - 2
let record = v(out)[0,last]
let stamp = time[0,last]
setscale stamp
wrdata record.txt record
.endc
.end
