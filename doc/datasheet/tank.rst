.. Pi network Z and Z_T with and without C_CM, with the run that derives them.
