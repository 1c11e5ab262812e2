# Primitives
