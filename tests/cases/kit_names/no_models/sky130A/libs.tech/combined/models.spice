* made-up library whose only directive is in a comment
* .subckt commented_device d g s b
