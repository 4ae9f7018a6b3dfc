# pfd_dz: the narrow filter fired in the wide zone

To disable the narrow filter while dz_wide is high, its RC node was first pulled to ground by an NMOS gated by dz_wide. The node is driven through a 0.6 kohm rppd, so the NMOS and the resistor formed a divider and the node still rose to about 0.7 V during a long difference pulse. The narrow filter then set the latch in the wide zone too, and the wide zone read about 100 ps short. The narrow sense inverter is now a NAND with the inverted dz_wide, so the narrow filter is ignored rather than overpowered, and the wide zone follows its own RC.
