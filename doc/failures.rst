Design failures
===============

Each entry is a failure met while the loop was brought up, with its cause and its fix.

