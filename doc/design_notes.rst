Design notes
============

Each design failure met while building the modulator, with its cause and
the fix. Newest last.

