# Design failures

Each failure met while building Cantrim: what failed, its cause, its fix. Figures come from
schematic simulation unless a line says otherwise.

