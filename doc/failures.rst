Design failures
===============

Each note gives what failed, its cause and the fix. Figures come from the
schematic unless a note says otherwise.

