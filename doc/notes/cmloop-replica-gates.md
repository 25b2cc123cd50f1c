# Replica gate contacts

The first extraction of the drawn loop gave the replica pair eight gates on nets of their own (xrsw_G0 to xrsw_G7) in place of LOP and LON. The Metal3 bars over the gate contacts were joined to the generator's Metal2 pads by via2 drawn 0.19 um square, which is the size of the cut, and Magic wrote no cut for a contact that small. The vias are now drawn 0.2 um square, as elsewhere in the script, and `layout/extract.py vco_cmloop` gives two devices of four fingers on LOP and LON.

The generator draws a separate gate pad for each finger when the gates are not joined, and each pad is under the Metal2 area rule (18 errors in the kit's deck with the two p-well tap straps). Each pad is now grown outward, away from the source and drain straps, and the loop passes DRC (`signoff run signoff/vco_cmloop.toml --only drc`).
