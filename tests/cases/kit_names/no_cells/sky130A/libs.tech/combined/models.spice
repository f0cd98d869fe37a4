* made-up library without magic cells
.model made_model nmos
