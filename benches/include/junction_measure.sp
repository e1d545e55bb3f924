* ============================================================================
* junction_measure.sp: bank junction and oxide voltages over a run
* ============================================================================

* Needs the control variable bankpath, the bank's instance path.

* Junctions: p-well to source and drain, p-well to deep n-well,
* substrate to deep n-well. Oxide: gate to source, drain and p-well.
let junction_fwd_v = -10
let oxide_v = 0
foreach b 0 1 2 3
  let t = vecmax(v({$bankpath}.pa$b) - v({$bankpath}.na$b))
  let junction_fwd_v = (junction_fwd_v + t + abs(junction_fwd_v - t)) / 2
  let t = vecmax(v({$bankpath}.pa$b) - v({$bankpath}.nm$b))
  let junction_fwd_v = (junction_fwd_v + t + abs(junction_fwd_v - t)) / 2
  let t = vecmax(v({$bankpath}.pa$b) - v({$bankpath}.da$b))
  let junction_fwd_v = (junction_fwd_v + t + abs(junction_fwd_v - t)) / 2
  let t = vecmax(v(VSS) - v({$bankpath}.da$b))
  let junction_fwd_v = (junction_fwd_v + t + abs(junction_fwd_v - t)) / 2
  let t = vecmax(abs(v({$bankpath}.ga$b) - v({$bankpath}.na$b)))
  let oxide_v = (oxide_v + t + abs(oxide_v - t)) / 2
  let t = vecmax(abs(v({$bankpath}.ga$b) - v({$bankpath}.nm$b)))
  let oxide_v = (oxide_v + t + abs(oxide_v - t)) / 2
  let t = vecmax(abs(v({$bankpath}.ga$b) - v({$bankpath}.pa$b)))
  let oxide_v = (oxide_v + t + abs(oxide_v - t)) / 2
  let t = vecmax(v({$bankpath}.pb$b) - v({$bankpath}.nm$b))
  let junction_fwd_v = (junction_fwd_v + t + abs(junction_fwd_v - t)) / 2
  let t = vecmax(v({$bankpath}.pb$b) - v({$bankpath}.nb$b))
  let junction_fwd_v = (junction_fwd_v + t + abs(junction_fwd_v - t)) / 2
  let t = vecmax(v({$bankpath}.pb$b) - v({$bankpath}.db$b))
  let junction_fwd_v = (junction_fwd_v + t + abs(junction_fwd_v - t)) / 2
  let t = vecmax(v(VSS) - v({$bankpath}.db$b))
  let junction_fwd_v = (junction_fwd_v + t + abs(junction_fwd_v - t)) / 2
  let t = vecmax(abs(v({$bankpath}.gb$b) - v({$bankpath}.nm$b)))
  let oxide_v = (oxide_v + t + abs(oxide_v - t)) / 2
  let t = vecmax(abs(v({$bankpath}.gb$b) - v({$bankpath}.nb$b)))
  let oxide_v = (oxide_v + t + abs(oxide_v - t)) / 2
  let t = vecmax(abs(v({$bankpath}.gb$b) - v({$bankpath}.pb$b)))
  let oxide_v = (oxide_v + t + abs(oxide_v - t)) / 2
end
echo junction_fwd_v = $&junction_fwd_v
echo oxide_v = $&oxide_v
