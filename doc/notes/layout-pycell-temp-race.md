# Fault build failed on the kit's PyCell loader

In the CI run on 690117f the planted fault `short_zero_resistor` was counted as no catch, because its build failed: `layout/amplifier.py` stopped while importing `sg13g2_pycell_lib` with `FileNotFoundError: /tmp/bondpad_code_pre.py`. The faults `short_zero_resistor` and `sampler_signal_unit_open` both rebuild with `make layout`, and signoff ran the two builds at once.

## Cause

While it loads, the kit's PyCell library writes a preprocessed copy of some modules to a file of fixed name in the temporary folder (`tempfile.gettempdir()`) and removes it after the import. Two loads at the same moment removed each other's file. Earlier CI runs had the same two builds side by side and passed by timing alone.

## Fix

`kit_library()` in `layout/sampler.py`, which every layout script calls, points `tempfile` at a folder of its own for the import and removes it afterwards. Twelve builds of the cds_amp and the sampler started at once all finished, and the drawn geometry is unchanged.
