* made-up library whose magic folder holds no cell
.model made_model nmos
