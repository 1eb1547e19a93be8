Design failures
===============

Each entry is a failure met while designing the column, with its cause and the fix.
