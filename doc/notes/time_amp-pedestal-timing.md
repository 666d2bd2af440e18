# Pedestal edge and window muxes

## 1 Failure

In the first time_amp runs (tt_1v80_25, single residue of 80 ps on pair B) the reset pulse lasted 2 ns, the pedestal edge rose after ped_phase had fallen, and the window muxes still selected the pedestal edge when lead arrived, so the residue window was lost.

## 2 Cause

The controller delays used inverters with L = 1 (about 0.5 ns per stage at tt with the kit's slow PMOS), and the pedestal edge came from a minimum NOR gate driving both window muxes. The pedestal mode signal stays high for the pedestal delay after ped_phase falls, which overlapped the bench's lead edge.

## 3 Fix

The delay chain uses two stages of L = 0.5 for the reset tap and two of L = 0.25 for the pedestal tap (reset about 0.3 ns, pedestal edge about 0.6 ns after ped_phase at tt). The pedestal edge is a NAND with a strong inverter. The testbench leaves 1.2 ns between the end of the pedestal pulse and the residue window.
