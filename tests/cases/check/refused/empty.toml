# Declares nothing
