# pin metal
# KLayout streams a DEF pin on its pin datatype alone, so where the router lands a via under a pin
# the drawn metal is only the via's pad (m3.6 in the kit's deck). Each pin is drawn again as a
# special wire of its net, which streams on the drawing datatype. The net turns special so that
# the DEF writer keeps the wire; its routing stays in NETS and is still extracted.
set block [ord::get_db_block]
foreach bterm [$block getBTerms] {
  set net [$bterm getNet]
  if {[$net isSpecial]} continue
  foreach bpin [$bterm getBPins] {
    foreach box [$bpin getBoxes] {
      set wire [odb::dbSWire_create $net ROUTED]
      odb::dbSBox_create $wire [$box getTechLayer] [$box xMin] [$box yMin] [$box xMax] [$box yMax] IOWIRE
    }
  }
  $net setSpecial
}
