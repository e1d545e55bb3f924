* ============================================================================
* junction_save.sp: bank switch nodes to keep for the junction check
* ============================================================================

* Needs the control variable bankpath, the bank's instance path.

foreach b 0 1 2 3
  save v({$bankpath}.na$b) v({$bankpath}.nm$b) v({$bankpath}.nb$b) v({$bankpath}.ga$b) v({$bankpath}.gb$b)
  save v({$bankpath}.pa$b) v({$bankpath}.pb$b) v({$bankpath}.da$b) v({$bankpath}.db$b)
end
save v(VSS)
