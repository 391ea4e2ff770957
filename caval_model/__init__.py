# Caval error and noise model
