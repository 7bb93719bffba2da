* ixw_tap -- well and substrate ties of a row
* ---------------------------------------------------------------------------
* The NWell tie (nSD in NWell) and the substrate tie (pSD in PWell) are
* wires to the extractor, so the cell holds no device.
* ---------------------------------------------------------------------------
.subckt ixw_tap VDD VSS
.ends ixw_tap
