# PFD: UP left set by reference edges before loop close

## 1. What failed

With the divider held in reset, fb gives no edges, so every reference edge set the PFD's UP side and nothing cleared it. The divider bench's enable test, run at tt on the PFD without an enable, showed UP rising at 1.02, 2.02, 3.02 and 4.02 ns (1 GHz reference), and the UP set at 4.02 ns was still high when the pump would have been enabled at 5 ns, with UP at 0.72 V (schematic). The loop bench had worked round it by holding its reference until loop close.

## 2. Cause

The tri-state PFD's only reset is its own AND of UP and DN, so its state before loop close depends on the edges that arrived while the loop was open.

## 3. Fix

The PFD has an enable input (en, driven from cp_en in the core). With en low the reset is held, so both sides stay cleared whatever ref and fb do. The reset NAND became an AOI gate, rsb = not(up dn + enb), with the enb PMOS in series in its pull-up (2 fins to keep the release edge). The reset overlap moved by 0.3 ps at ss (57.8 to 58.1 ps) and 0.2 ps at ff (44.0 to 44.2 ps). The divider bench prints pfd_clear_ok = 1 (highest up or dn 7 to 9 mV with en low) at every corner.
