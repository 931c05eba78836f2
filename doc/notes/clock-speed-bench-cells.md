# Speed bench: the output buffer and sampler were missing from its cells

The first run of the speed bench with the top level's loads stopped in every sweep deck with "unknown subckt: xout ck clk_out vload 0 outbuf" (speed bench at slow, schematic). signoff writes only the bench's listed cells into the netlist that the decks include, and the list still named the blocks of the old bench. outbuf and rspd were added to the speed bench's cells in signoff/mimvane.toml.
