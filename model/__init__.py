"""Edge-by-edge loop model around the controller"""

from model.plant import LoopParams, fold, latency, load_params
from model.runner import ModelError, run_cases
from model.rows import model_rows
