Design notes
============

Each entry is a failure met while the tile was designed: what failed, why, and the fix.

