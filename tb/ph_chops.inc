* PH check of a chopped bench, included in .control after tran. Set ph_from,
* ph_to (whole clock periods) and ph_periods first. ph_chops is 1 only if the
* mean of PH is half the supply and PH rose exactly once a period; the search
* for one edge more than expected fails by design (may_fail = ["ph_rise"]).
meas tran ph_mean avg v(xdut.ph) from=$ph_from to=$ph_to
meas tran ph_supply avg v(vdd) from=$ph_from to=$ph_to
let ph_duty = ph_mean/ph_supply
let ph_level = ph_supply/2
let ph_edges = 0
let ph_k = 1
while ph_k <= $ph_periods + 1
  let ph_rise = -1
  meas tran ph_rise when v(xdut.ph)=ph_level rise=$&ph_k from=$ph_from to=$ph_to
  if ph_rise < 0
    break
  end
  let ph_edges = ph_k
  let ph_k = ph_k + 1
end
let ph_chops = (abs(ph_duty - 0.5) lt 0.01) & (ph_edges eq $ph_periods)
echo "ph_duty = $&ph_duty"
echo "ph_edges = $&ph_edges"
