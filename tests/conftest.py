import os
import sys

# plain `pytest` puts only tests/ on the path
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
