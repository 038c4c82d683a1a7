# Design failures

Each failure met while building jewel-therm, with its cause and the fix taken.
