puts -nonewline "ZD-FST permanent 1.4546723567169164 transient 2.64"
flush stdout
