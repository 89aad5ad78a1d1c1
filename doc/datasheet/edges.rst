This section is written by ``make edges`` (python/sasilo/edges.py) from the lock bench of a sign-off run, and has not yet been made on the final circuit.
