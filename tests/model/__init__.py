from pathlib import Path

# unittest imports this folder as the package "model", which hides the product package of that
# name, so the product folder joins the package path and model.noise and the rest still resolve
__path__.append(str(Path(__file__).resolve().parents[2] / "model"))
