# PCell builds running side by side

## What failed
In one `.ci/run`, the builds of the cc_to_vdd and startup_gate faults failed with `FileNotFoundError: /tmp/via_stack_code_pre.py` inside the kit's PCell library. signoff counts a failed fault build as no catch, so the faults check failed. The run before it, on the same drawing, had passed.

## Cause
The sign-off runs fault builds at the same time. The kit's PCell library writes a preprocessed module to the temporary folder under a fixed name, loads it and deletes it. Two builds at once delete each other's file.

## Fix
layout/noolin_core.py runs the PCell script with TMPDIR set to a folder of its own beside the generated PCells. The drawing is byte for byte the same. Three builds started together then all finished with the same GDS.
