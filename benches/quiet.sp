* vctrl 2 ns before the last rise of phi, late in the evaluation and before the precharge kicks
* it. The phi rise itself sits on the kick's leading edge, where the reading scattered by 2 mV
* from period to period at tt. A meas at= would round the time to six digits, so the reading is
* interpolated here in the same way as the post-processor does
meas tran tquiet when v(xdut.phi)=$half rise=last
let tread = tquiet - 2n
let before = time lt tread
let iread = floor(mean(before) * length(before) + 0.5)
let qa = time[iread - 1]
let qb = time[iread]
let quiet = v(xdut.vctrl)[iread - 1] + (v(xdut.vctrl)[iread] - v(xdut.vctrl)[iread - 1]) * (tread - qa) / (qb - qa)
