# Generator cell names

The first tail layout shorted VDD to VSS in extraction. Magic's device generators name each new cell from its parameters, and two parameter sets collided: the tail's 32-finger steering device got the cell name of the bank's 36-finger switch, and Magic kept the older layout, guard ring included, under the tail's instance. The layout script now renames every generated cell after its block and instance, so no two instances share a cell, and the tail then matched its schematic (`signoff extract signoff/vco_tail.toml vco_tail`).
