# Prints the version of the Python that the KLayout application embeds, such as 3.13:
# klayout -b -r tools/klayout_python.py
import sys

print(f"{sys.version_info.major}.{sys.version_info.minor}")
