* a missing crossing, or a first sample after t_before, leaves the record unwritten, so no figure follows
let s_k = vector(count)
let s_t = vector(count)
let s_p = vector(count)
let s_n = vector(count)
let s_i = vector(count)
let s_c = vector(count)
let found = 1
let k = 0
while k < count
  let kk = k + 1
  let t_s = -1
  let t_f = -1
  meas tran t_s when v(xdut.p1e)=$&vh fall=$&kk td=$&t_from
  if t_s > t_from
    meas tran t_f when v(xdut.p2)=$&vh fall=1 td=$&t_s
  end
  if t_f > t_s
    let t_r = t_f - 1n
    meas tran h_p find v(outp) at=$&t_r
    meas tran h_n find v(outn) at=$&t_r
    meas tran h_c find v(vcm) at=$&t_r
    meas tran h_i find vind at=$&t_s
    let s_t[k] = t_s
    let s_p[k] = h_p
    let s_n[k] = h_n
    let s_i[k] = h_i
    let s_c[k] = h_c
  else
    let found = 0
  end
  let k = k + 1
end
if s_t[0] > t_before
  let found = 0
end

if found
  set tp = $curplot
  setplot new
  let k = {$tp}.s_k
  let ts = {$tp}.s_t
  let outp = {$tp}.s_p
  let outn = {$tp}.s_n
  let vin = {$tp}.s_i
  let vcm = {$tp}.s_c
  set wr_vecnames
  set wr_singlescale
  wrdata $rec ts outp outn vin vcm
  setplot $tp
else
  echo held_window: a sampling instant or a hold end is missing, or the first sample is late: no record $rec
end
