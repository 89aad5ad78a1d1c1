.. Behavioural model and its agreement with the transistors, with its run.
