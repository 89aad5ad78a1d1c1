.. Phase noise estimate from .noise, with its run.
