* made-up models for the kit name tests, with the directives indented and in either case
  .SUBCKT Indented_Device d g s b
  .ends
	.Model tabbed_model nmos level=54
* .subckt commented_device d g s b
.modelled_word is no directive
