# Calibration took its reset sample in two cycles

The first whole-column calibration at tt held shr high from 2.10 to 2.30 us, two clock cycles instead of three (`cal` bench waveforms, schematic).

## Cause

The controller's reset state was the reset-sample state itself. Its first cycle after rst_n rose still drove the reset values of the registered outputs, so shr only rose one cycle later while the cycle counter had already started.

## Fix

A one-cycle CalStart state now comes first, with the pixel held in reset, and the reset sample lasts three cycles like every other sample. The controller testbench checks that every shr and shs pulse is exactly 300 ns long, and it fails on the old RTL. Calibration then took 44 cycles from rst_n to ready with four-cycle bits, and takes 52 with the five-cycle bits of the note on the trim residual.
