# Hebrix analog layout primitives
