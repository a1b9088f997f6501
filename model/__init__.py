# Invela behavioural model
