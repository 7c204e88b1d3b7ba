# Wovix characteriser
