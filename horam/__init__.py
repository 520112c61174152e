# Horam measurement scripts
