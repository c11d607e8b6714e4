* Refine @CROSSING@ by inverse cubic interpolation through two time points on each side,
* as meas joins time points by straight lines, which trapezoidal steps space widely
let cross_k = floor(mean(time lt @CROSSING@) * length(time) + 0.5)
if cross_k >= 2 & cross_k + 1 < length(time)
  let cross_t1 = time[cross_k - 2]
  let cross_t2 = time[cross_k - 1]
  let cross_t3 = time[cross_k]
  let cross_t4 = time[cross_k + 1]
  let cross_v1 = v(@OUTPUT@)[cross_k - 2]
  let cross_v2 = v(@OUTPUT@)[cross_k - 1]
  let cross_v3 = v(@OUTPUT@)[cross_k]
  let cross_v4 = v(@OUTPUT@)[cross_k + 1]
  let cross_y = @THRESHOLD@
  * Keep the linear crossing where the four points do not move one way
  if (cross_v2 - cross_v1) * (cross_v3 - cross_v2) > 0 & (cross_v3 - cross_v2) * (cross_v4 - cross_v3) > 0
    let cross_t = cross_t2 + (cross_t1 - cross_t2) * (cross_y - cross_v2) * (cross_y - cross_v3) * (cross_y - cross_v4) / ((cross_v1 - cross_v2) * (cross_v1 - cross_v3) * (cross_v1 - cross_v4)) + (cross_t3 - cross_t2) * (cross_y - cross_v1) * (cross_y - cross_v2) * (cross_y - cross_v4) / ((cross_v3 - cross_v1) * (cross_v3 - cross_v2) * (cross_v3 - cross_v4)) + (cross_t4 - cross_t2) * (cross_y - cross_v1) * (cross_y - cross_v2) * (cross_y - cross_v3) / ((cross_v4 - cross_v1) * (cross_v4 - cross_v2) * (cross_v4 - cross_v3))
    if cross_t >= cross_t2 & cross_t <= cross_t3
      let @CROSSING@ = cross_t
    end
  end
end
